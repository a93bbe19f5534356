* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.option seed=1
.temp -40
.param vdd=1.08
.include "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_esd.lib"
.include cells.spice
Vsource src 0 dc 0 ac 1
Rsource src ant 50
.end
