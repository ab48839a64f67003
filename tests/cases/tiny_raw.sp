* a divider swept in DC, for the tests of the raw reader (no kit models)
V1 a 0 0
R1 a b 1k
R2 b 0 3k
.control
set filetype=binary
save v(b) i(v1)
dc v1 0 1 0.25
write tiny.raw
.endc
.end
