* fixture with a subcircuit left open
.subckt open A B
R1 A B 1k
