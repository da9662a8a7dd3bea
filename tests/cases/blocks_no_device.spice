* a level and a block without kit devices
.subckt block a b
R1 a b 1k
.ends block

.subckt level a b
X1 a b block
.ends level
