* File with no subcircuit
Cload out 0 1p
