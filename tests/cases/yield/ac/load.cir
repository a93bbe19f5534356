* 100 ohm and 1 pF behind a 50 ohm port, rfout a copy of ant
Vsource src 0 dc 0 ac 1
Rsource src ant 50
Rload ant 0 100
Cload ant 0 1p
Rout ant rfout 1
Rtie rfout 0 1e9
