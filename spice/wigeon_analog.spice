* ------------------------------------------------------------------------------
* wigeon_analog.spice    analog blocks of the macro, wired
* ------------------------------------------------------------------------------
* The trim logic drives D4..D0 and EN and reads CMP. Benches that need no
* logic in the run (small-signal, large-signal RF) drive those pins from the
* bench at logic levels.

.subckt wigeon_analog INP INN OUTP OUTN VPA VDD VSS ITRIM EN D4 D3 D2 D1 D0 CMP HP_EN

* ------------------------------------------------------------------------------
* Power cell
* ------------------------------------------------------------------------------
xcore  INP INN inp2 inn2 outp_cell outn_cell vb vcas vcas2 x VPA VSS bp bn br dp dn bp2 bn2 dp2 dn2 pa_core
xdamp  OUTP OUTN dp dn dp2 dn2 VSS                       out_damp
xgdmp  INP INN VSS                                       in_damp
xwells bp bn br bp2 bn2 dnw x VSS                        pa_wells

* Estimated strap resistance of the drawn cell, the sum in series with a
* drain's current in standard mode (note on the power cell's layout). The
* high-power mode, with both segments' straps in parallel, sees less.
rwoutp outp_cell OUTP 2.16
rwoutn outn_cell OUTN 1.95

* ------------------------------------------------------------------------------
* Mode switches
* ------------------------------------------------------------------------------
xmode  HP_EN INP INN inp2 inn2 vcas voff vcas2 vpa_bias VDD VSS hp seg_sw

* ------------------------------------------------------------------------------
* Bias and trim
* ------------------------------------------------------------------------------
xbuf   x vb_drive vpa_bias VDD VSS                        rep_buf
xref   VDD VSS iref_out                                   bias_ref
xdac   vpa_bias VDD VSS iref D4 D3 D2 D1 D0 EN x icopy    bias_dac
xdiv   vpa_bias VSS vcas voff hp                          cas_div
xcmp   VDD VSS EN icopy ITRIM CMP                         trim_cmp

* ------------------------------------------------------------------------------
* Estimated routes between blocks
* ------------------------------------------------------------------------------
* Each drawn block's extraction holds its own wires but not the routes that
* join it to the others, so those stay estimated here, booked once on the
* net's driver side (note on the estimated wire loads).
crvb    vb_drive VSS 15f                                   $ 150 um from the follower to the cell's gate feeds
crx     x     VSS  20f                                     $ 200 um between the DAC mirror, the replica and the follower
criref  iref_out VSS 10f                                   $ 100 um to the DAC's diode
cricopy icopy VSS  15f                                     $ 150 um to the comparator
crd4    D4    VSS  30f                                     $ 300 um each from the trim logic
crd3    D3    VSS  30f
crd2    D2    VSS  30f
crd1    D1    VSS  30f
crd0    D0    VSS  30f
cren    EN    VSS  30f
crcas   vcas  VSS  30f                                     $ 200 um of 2 um to the common-gate gates
crcas2  vcas2 VSS  30f
croff   voff  VSS  20f                                     $ 200 um to the mode switches
crhp    hp    VSS  15f                                     $ 150 um from the mode buffer to the divider
critrim ITRIM VSS  60f                                     $ pad and 300 um from the tester pin
crcmp   CMP   VSS  30f                                     $ 300 um to the trim logic
crinp2  inp2  VSS  40f                                     $ 200 um of 4 um beside the cell's gate tracks
crinn2  inn2  VSS  40f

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
