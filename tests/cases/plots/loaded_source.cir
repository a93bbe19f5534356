* ---------------------------------------------------------------- tests/cases/plots/loaded_source.cir
* 100 ohm antenna load and a gain of 3 to rfout, flat in frequency

Vsource src 0 dc 0 ac 1
Rsource src ant 50
Rload ant 0 100
Ebuffer rfout 0 ant 0 3
Rout rfout 0 1k
