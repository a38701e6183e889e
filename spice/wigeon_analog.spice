* ------------------------------------------------------------------------------
* wigeon_analog.spice    analog blocks of the macro, wired
* ------------------------------------------------------------------------------
* The trim logic drives D4..D0 and EN and reads CMP. Benches that need no
* logic in the run (small-signal, large-signal RF) drive those pins from the
* bench at logic levels.

.subckt wigeon_analog INP INN OUTP OUTN VPA VDD VSS ITRIM EN D4 D3 D2 D1 D0 CMP

* ------------------------------------------------------------------------------
* Power cell
* ------------------------------------------------------------------------------
xcore  INP INN OUTP OUTN vb vcas x VPA VSS bp bn br dp dn pa_core
xdamp  OUTP OUTN dp dn VSS                               out_damp
xwells bp bn br dnw x VSS                                pa_wells

* ------------------------------------------------------------------------------
* Bias and trim
* ------------------------------------------------------------------------------
xbuf   x vb_drive vpa_bias VDD VSS                        rep_buf
xref   VDD VSS iref_out                                   bias_ref
xdac   vpa_bias VDD VSS iref D4 D3 D2 D1 D0 EN x icopy    bias_dac
xdiv   vpa_bias VSS vcas                                  cas_div
xcmp   VDD VSS EN icopy ITRIM CMP                         trim_cmp

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* Each is a 0 V source that benches read by its inner name. vinj splits VB
* between the follower and the gates, and the loop bench sets its ac
* magnitude for the voltage injection. vbias feeds the bias blocks apart from
* the cell, whose damping resistors and deep n-wells take VPA directly.
vdnw   VPA dnw 0
viref  iref_out iref 0
vinj   vb vb_drive dc 0 ac 0
vbias  VPA vpa_bias 0
.ends wigeon_analog
