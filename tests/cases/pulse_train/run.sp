pulse
* ------------------------------------------------------------------
* run.sp   the header of a pulse run as signoff writes it
* ------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include cells.spice
.end
