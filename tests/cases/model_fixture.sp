* fixture with an include and a subcircuit that the cells define
.include model_fixture_part.sp
.subckt dup A B
R1 A B 1k
.ends dup
.subckt keep A B
X1 A B dup
.ends keep
