* part of the fixture, one subcircuit
.SUBCKT inner A B
R1 A B 2k
.ENDS inner
