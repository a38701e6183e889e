* ------------------------------------------------------------------------------
* wigeon_macro.spice    hard macro with its trim logic
* ------------------------------------------------------------------------------
* The trim search runs as SystemVerilog in d_cosim (Icarus). Icarus can run
* one analysis a process, so a deck that holds this macro runs exactly one
* transient. Build the model with `make rtl` first.

.include wigeon_analog.spice

.subckt wigeon_macro INP INN OUTP OUTN VPA VDD VSS ITRIM CLK RST_N TRIM_EN HP_EN
+ CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE4 CODE3 CODE2 CODE1 CODE0 DONE SAT

* analog blocks
xanalog INP INN OUTP OUTN VPA VDD VSS ITRIM en d4 d3 d2 d1 d0 cmp HP_EN wigeon_analog

* pin receivers and drivers
* A receiver switches at VDD/2 with no band between its thresholds. With a
* band, a clock edge crossed it as 0 to X to 1, which Icarus takes as two
* rising edges, and the search decided a second bit on a stale comparator.
.model pin_in  adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=150p fall_delay=150p)
.model pin_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
+ input_load=1f)
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=400p

ain [CLK RST_N TRIM_EN cmp CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0]
+ [lclk lrst_n ltrim_en lcmp lci4 lci3 lci2 lci1 lci0] pin_in

* trim_sar
asar [lclk lrst_n ltrim_en lcmp lci4 lci3 lci2 lci1 lci0]
+ [lcode4 lcode3 lcode2 lcode1 lcode0 ldone lsat] sar_logic

aout [lcode4 lcode3 lcode2 lcode1 lcode0 ldone lsat ltrim_en]
+ [d4 d3 d2 d1 d0 DONE SAT en] pin_out
aport [lcode4 lcode3 lcode2 lcode1 lcode0]
+ [CODE4 CODE3 CODE2 CODE1 CODE0] pin_out
.ends wigeon_macro
