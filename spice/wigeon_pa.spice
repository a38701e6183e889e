* ------------------------------------------------------------------------------
* wigeon_pa.spice    amplifier with its input and output baluns
* ------------------------------------------------------------------------------

.include wigeon_macro.spice
.include balun_in.spice
.include balun_out.spice

.subckt wigeon_pa RFIN RFOUT VPA VDD VSS ITRIM CLK RST_N TRIM_EN HP_EN
+ CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE4 CODE3 CODE2 CODE1 CODE0 DONE SAT
xbin    RFIN inp inn VSS                                  balun_in
xmacro  inp inn outp outn VPA VDD VSS ITRIM CLK RST_N TRIM_EN HP_EN
+ CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE4 CODE3 CODE2 CODE1 CODE0 DONE SAT
+ wigeon_macro

* The power cell takes its supply at the output balun's centre tap. The probe
* is a board-side wire, kept so that benches can read the cell's current.
vcell   VPA vpa_cell 0
xbout   outp outn vpa_cell RFOUT ret VSS                  balun_out
xosw    HP_EN ret VPA VDD VSS                             out_sw
.ends wigeon_pa
