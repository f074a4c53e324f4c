* a subcircuit defined inside the cell's own, whose .ends would otherwise end the cell
.subckt cell_a a b
X1 a n1 inner
.subckt inner p q
R1 p q 10
.ends inner
R2 n1 b 20
.ends cell_a
