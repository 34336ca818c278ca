# not TOML: the table header is never closed
[bias
point = "tt"
