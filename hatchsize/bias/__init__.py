"""The bias cell: a constant-gm core of copies of the transconductor's input device, with its start-up, the
references of every current of the block and the vag replica."""
