* ---------------------------------------------------------------- tests/cases/plots/pad_ports.cir
* Matched 6 dB T pad between the two 50 ohm ports

Vport1 p1 0 dc 0 ac 1
Rport1 p1 ant 50
Rin ant mid 16.6139424583
Rshunt mid 0 66.9310406477
Rout mid probe 16.6139424583
Rport2 p2 probe 50
Vport2 p2 0 dc 0 ac 0
