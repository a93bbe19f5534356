* ---------------------------------------------------------------- tests/cases/plots/unilateral_ports.cir
* One-way two-port: 100 ohm input, transconductance, 150 ohm output

Vport1 p1 0 dc 0 ac 1
Rport1 p1 ant 50
Rin ant 0 100
Gforward 0 probe ant 0 20m
Rout probe 0 150
Rport2 p2 probe 50
Vport2 p2 0 dc 0 ac 0
