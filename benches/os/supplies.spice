* Bench supplies, references and bias current of the offset-storing channel

.include ../supplies.spice
.include vcm.spice
