* Bench supplies, reference and bias current

* supplies through their source resistance
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 10

* sequencer logic, apart from the column's own supplies
Vseq vseq 0 {vddd}

* reference level and its decoupling
Vref vref_src 0 0.9
Rref vref_src vref 1k
Cref vref 0 10p

* bias current, sunk from the channel's reference diode
Iref iref 0 1u
Rref_out iref 0 100meg
