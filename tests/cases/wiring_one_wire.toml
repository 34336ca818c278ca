# test input for the wiring allowance: every net of the engine's model is one Metal3 wire of 100 um by 0.3 um,
# x with another net along one side, and pins p and n reach their shunt devices' drains through 40 Ohm

sizes = "sizes.toml"

[net.an]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 0, perimeter = 0, facing = 0}
Metal2 = {area = 0, perimeter = 0, facing = 0}
Metal3 = {area = 30, perimeter = 200.6, facing = 0}
cuts = {Cont = 0, Via1 = 0, Via2 = 0}

[net.ap]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 0, perimeter = 0, facing = 0}
Metal2 = {area = 0, perimeter = 0, facing = 0}
Metal3 = {area = 30, perimeter = 200.6, facing = 0}
cuts = {Cont = 0, Via1 = 0, Via2 = 0}

[net.gn]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 0, perimeter = 0, facing = 0}
Metal2 = {area = 0, perimeter = 0, facing = 0}
Metal3 = {area = 30, perimeter = 200.6, facing = 0}
cuts = {Cont = 0, Via1 = 0, Via2 = 0}

[net.gp]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 0, perimeter = 0, facing = 0}
Metal2 = {area = 0, perimeter = 0, facing = 0}
Metal3 = {area = 30, perimeter = 200.6, facing = 0}
cuts = {Cont = 0, Via1 = 0, Via2 = 0}

[net.n]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 0, perimeter = 0, facing = 0}
Metal2 = {area = 0, perimeter = 0, facing = 0}
Metal3 = {area = 30, perimeter = 200.6, facing = 0}
cuts = {Cont = 0, Via1 = 0, Via2 = 0}

[net.n.terminal.m5n.d]
fingers = [4, 4]
ohm = [40, 40]
spread = 40

[net.p]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 0, perimeter = 0, facing = 0}
Metal2 = {area = 0, perimeter = 0, facing = 0}
Metal3 = {area = 30, perimeter = 200.6, facing = 0}
cuts = {Cont = 0, Via1 = 0, Via2 = 0}

[net.p.terminal.m2p.d]
fingers = [4, 4]
ohm = [40, 40]
spread = 40

[net.x]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 0, perimeter = 0, facing = 0}
Metal2 = {area = 0, perimeter = 0, facing = 0}
Metal3 = {area = 30, perimeter = 200.6, facing = 100}
cuts = {Cont = 0, Via1 = 0, Via2 = 0}
