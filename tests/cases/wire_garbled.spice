* A resistance extraction with a broken line
.subckt networks A B
Rw0 S S__n1 1.5
Rw1 S__n1 S__n2 two
.ends networks
