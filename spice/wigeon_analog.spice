* ------------------------------------------------------------------------------
* wigeon_analog.spice    analog blocks of the macro, wired
* ------------------------------------------------------------------------------
* The trim logic drives D4..D0 and EN and reads CMP. Benches that need no
* logic in the run (small-signal, large-signal RF) drive those pins from the
* bench at logic levels. The deep n-wells of the cell halves reach VPA
* through a 0 V tap that benches read.

.subckt wigeon_analog INP INN OUTP OUTN VPA VDD VSS ITRIM EN D4 D3 D2 D1 D0 CMP HP_EN
xcore  INP INN inp2 inn2 OUTP OUTN vb vcas vcas2 x VPA VSS bp bn br dp dn bp2 bn2 dp2 dn2 pa_core
xdamp  OUTP OUTN dp dn dp2 dn2 VSS                       out_damp
xwells bp bn br bp2 bn2 dnw x VSS                        pa_wells
xmode  HP_EN INP INN inp2 inn2 vcas voff vcas2 VPA VDD VSS seg_sw
vdnw   VPA dnw 0
xbuf   x vb VPA VDD VSS                                   rep_buf
xref   VDD VSS iref                                       bias_ref
xdac   VPA VDD VSS iref D4 D3 D2 D1 D0 EN x icopy         bias_dac
xdiv   VPA VSS vcas voff                                  cas_div
xcmp   VDD VSS EN icopy ITRIM CMP                         trim_cmp
.ends wigeon_analog
