* cells of a mismatch sample, cut short
.subckt trsw ant lna_in rx_on rx_off vss
R1 ant lna_in 4
.ends trsw
