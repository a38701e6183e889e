# wigeon-pa

wigeon-pa is a 2.45 GHz differential cascode power amplifier, delivered as a
hard macro for a 2.4 GHz IoT radio on SKY130. It gives at least 14 dBm
saturated into 50 Ohm from a 3.0 to 3.6 V PA rail (VPA), with bias and trim
circuits on a 1.62 to 1.98 V rail (VDD), from -40 to 105 C. Each
common-source device sits in its own isolated p-well over a deep n-well on
VPA, with a 4 kOhm body-to-drain resistor, so its body rises about one diode
drop above the source. This self-body-biasing lowers the threshold that
carries the trimmed current. In this design it lowers AM-PM and IMD3 only
slightly and places no gm3 null at the output level (datasheet, section 8). The gate bias comes from a 1:100 replica of the
cell's repeating unit, fed from a weak-inversion reference through a 5-bit
DAC, and a production trim sets it to 18 mA of quiescent current. A second
segment of the same cell, switched in by the pin HP_EN, gives a high-power
mode of at least 17 dBm from the same trim, at a higher drive than the
standard mode's 2 dBm (datasheet, sections 4 and 11).

The blocks and their signals are shown below.

```
           balun_in                 pa_core (drawn)                     balun_out
RFIN 50R --||||-- INP/INN --RG-- CS halves (own wells) -- CG halves -- OUTP/OUTN --||||-- RFOUT 50R
                            |    body 4k to drain        | VCAS   |          centre tap VPA
              in_damp (gates' CM)   second segment (INP2/INN2, VCAS2)        out_sw (load switch
                            VB   replica 1:100 --------- X        out_damp   in the balun's return)
                            |    pa_wells: npn of every well      (neutralisation of both
                            |                            |          segments, common-mode RC)
HP_EN --> seg_sw (series and shunt switches, VCAS2 on VCAS or VOFF) --> INP2/INN2, VCAS2
bias_ref --IREF--> bias_dac (5 bit, cascoded VPA mirror) --IX--> X --> rep_buf (follower, clamp) --> VB
                      |                          cas_div (0.7 or 0.647, 0.45 VPA) --> VCAS, VOFF
                      +--ICOPY--> trim_cmp <-- ITRIM (tester, 90 uA)
                                     | CMP
CLK RST_N TRIM_EN CODE_IN[4:0] --> trim_sar --> D[4:0] EN, CODE[4:0] DONE SAT
```

Every analog block is drawn, each by a gdstk script of its own in layout:
pa_core (both segments), rep_buf, bias_ref, bias_dac, cas_div, trim_cmp,
out_damp, in_damp, seg_sw and out_sw. Every transistor figure of the
amplifier is simulated with their extracted netlists, parallel fingers
merged, with an estimate of the power cell's strap resistance and of the
routes between blocks. pa_wells, the npn devices of the power cell's
isolated wells, stays a schematic beside the drawn cell, because the npn
has no drawn counterpart. The baluns are lumped models outside the macro.

| Figure | Standard mode | High-power mode | Limit, standard and high-power |
|---|---|---|---|
| Saturated output power, least | 14.84 dBm (ss_hot) | 17.68 dBm (ss_hot) | 14 dBm, 17 dBm |
| PAE at saturation, least | 26.7 % (ff_hot) | 28.9 % (ss_hot) | 18 %, 25 % |
| AM-PM, greatest | 4.50 deg (ff_cold) | 2.22 deg (ff_cold) | 12 deg |
| Quiescent current after trim, 25 C, thirty samples a corner | 16.23 to 20.08 mA | 32.61 to 39.84 mA | 14.76 to 21.24 mA, 29.52 to 42.48 mA |
| Trim's error before rounding, nominal part | -0.82 to +0.83 % | | +-1.5 % |
| Frozen code over the four rail extremes, nominal part | -1.02 to +1.14 % | | +-1.5 % |
| Small-signal gain, least | 17.06 dB (ss_hot) | | 16 dB |
| Least Rollett factor with the package | 2.20 (ff_hot) | 1.23 (ff_hot) | 1, 1.15 |
| Least mu with the package | 1.005 (ss_hot) | 1.011 (ff_cold) | 1 |
| Replica loop phase margin, least | 49.5 deg (ff_hot) | 47.9 deg (ff_hot) | 45 deg |
| Power-up peak cell current at code 14, rails ramped over 2 us, greatest | 18.97 mA (ff_cold) | 37.39 mA (ff_cold) | 21.24 mA, 42.48 mA |
| Power-up peak at the trimmed code, 25 C, rails ramped over 2 us, greatest | 20.36 mA (ff_hot) | 39.62 mA (ff_cold) | 20.60 mA, 41.21 mA |
| Mode change: settling, peak at 25 C | 1.40 us (ss_hot), 38.34 mA (ff_cold) | | 2 us, 41.21 mA |
| Bias and trim current, tt | 0.57 mA | 0.59 mA | 0.8 mA |

The figures are those of the whole sign-off run of `.ci/run` on a clean
clone of commit 0745adf (transistors, every analog block extracted, five
corners),
which the datasheet's tables give in full. The high-power rows, the trim's accuracy, the gain,
the peaks at the trimmed code and the mode change are the project's own, in
signoff/wigeon_pa.toml. The peaks at the trimmed code and through the mode
change are held 3 % below the bounds of the trimmed current.

## 1 Documents

The datasheet, doc/datasheet.rst, gives the block diagram, pins, operating
conditions (with the package model that the benches assume), the electrical
characteristics at every corner from the last whole sign-off run, the
curves, the AM-AM and AM-PM model and its limits, what the self-body-biasing
buys, the production trim procedure, the drawn blocks with the macro's
floorplan, and the open items.
doc/design_review.rst records the review of the plan and of the circuit,
each finding with the test or run that covers it, and doc/notes holds one
short note for every design failure met on the way, with its cause and fix.

## 2 Use

Two commands set up a fresh machine and run the main job, the system bench at
typical (power-up, trim at 25 C, reload through CODE_IN, reset pulse, rated
drive), or the tests:

```
make setup system
make setup test
```

`make sim BENCH=sweep CORNER=ss_hot` runs one bench at one corner,
`make signoff` runs every check, `make extract` extracts the drawn blocks
and merges their fingers, `make layout` draws every block into build/gds,
and `make floorplan` draws the macro's floorplan (doc/plots) from them.
`make setup` stops with a list of every missing tool, and of the kit if
$PDK_ROOT/sky130A is absent, before it installs the Python packages.
`make plots` redraws the datasheet's curves in doc/plots (tools/plots.py)
from the newest sweep (both modes), model, sparam and trim runs (and an imd3-scan run if
there is one), whether left by `make signoff`
or by `make sim`, and fails naming the run that it needs when one is
missing. `make datasheet` writes the characteristics table and the open
items into doc/datasheet.rst from the last `make signoff` (tools/datasheet.py).
Runs outside CI are `make sweep-tight` (the sweep's
convergence check), `make mismatch` (200 fixed-seed samples of the trimmed
and untrimmed cell current at tt), `make crossings` (every block's
shortest bench at the corners that the ranges allow beyond the five),
`make body-compare` (the design against a copy with its common-source
bodies tied to their sources), `make imd3-scan` (two tones on the
transistors at six output levels against the model, configuration
signoff/studies/studies.toml) and `make trim-part` (section 2.1).

The sign-off command `signoff` is a tool that the project needs, with
ngspice, Icarus Verilog, Yosys, OpenROAD, KLayout, Magic, Netgen and the
SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is
signed off. While any row is open the run ends SIGNOFF OPEN, and
signoff/pending gives the reason for each.

A composed deck can be rerun by hand from its run folder, for example
build/signoff/wigeon_pa/spec/model/tt/two_tone.sp, once signoff's start-up
file of the same run (build/signoff/wigeon_pa/spice/.spiceinit) is copied
beside it, with `ngspice -b two_tone.sp` in that folder. The start-up file
sets ngbehavior=hsa, which makes ngspice choose SKY130's model bin per
finger. Without it the bias point moves.

### 2.1 Production trim

`make trim-part CORNER=ss_hot SEED=3` does to one part what the production
tester does. The part is one mismatch sample of the corner, run through the
configuration signoff/tester/tester.toml, which CI does not run. signoff sim
draws no fewer than two samples, so SEED selects the draw (`--seed`) and the
part is its first sample, whose ngspice seed is `SEED * 10000 + 1`. The second
sample is trimmed beside it and left in build/tester, but is not judged.

The search runs at the tester's conditions (datasheet, section 9), and its code, DONE
and SAT are written as the fuse map build/tester/CORNER_sample_N.fuses (N
being the part's ngspice seed), one line each for CODE_IN[4:0], the code,
the corner, the seed, DONE and SAT. The part is then powered up again at the
corner's supplies with the fused code on CODE_IN and TRIM_EN low, at 25 C,
where the trimmed current is specified and the part is judged, and at -40 and
105 C for the drift. The target exits non-zero when
the part fails.

The printed lines are listed below.

| Line | Content |
|---|---|
| Corner, sample | corner and ngspice seed of the part |
| Code (CODE_IN[4:0]) | fused code, in decimal and in binary |
| DONE, SAT | search outputs at the end of the search |
| Cell current, 25 C, corner's supplies | judged against 14.76 to 21.24 mA |
| Cell current, -40 C and 105 C | with its drift from 25 C |
| Worst drift, -40 to 105 C | the larger drift in magnitude |
| PASS or FAIL | FAIL with its reasons, which are SAT raised, DONE never raised, or the cell current outside its limits |

The parts run so far are listed in the datasheet's section on the production
trim.

## 3 Sign-off

.ci/run builds everything from source, runs `make setup test` and then
`signoff run` on each configuration in signoff/, and prints
signoff/pending. signoff/pa_core.toml signs off the drawn power cell (DRC,
LVS and the extracted cell's current at five corners with ten samples), a
configuration of its own for each other drawn block (signoff/NAME.toml:
DRC, LVS and one or two rows on the block alone at five corners), and
signoff/wigeon_pa.toml the amplifier with every block extracted, its model,
the trim logic and its flow, with the planted faults of all of them.

Each planted fault is a patch in tests/faults that signoff applies to a copy
of the project, and each must make the named row fail. They are listed
below.

| Fault | Slip | Caught by |
|---|---|---|
| neutralisation_uncrossed | out_damp's first-segment neutralisation capacitors drawn and entered returned to their own half, which adds to the drain-source coupling. The model's gain rises by 0.5 dB and its IMD3 at 11 dBm falls by 1.2 dB, and the core's Rollett factor falls to -1.39 at 10 GHz (model and sparam benches at tt on a patched copy, extracted pa_core, run before the output balun was retuned) | rollett |
| comparator_cascode_missing | the cascode that takes ICOPY down from the VPA domain left out of trim_cmp's drawing and schematic | trim_open_stress |
| startup_kick_gate_on_vdd | the reference's start-up kick drawn and entered with its gate on VDD, so it never fires | startup_iref |
| sat_misses_full_scale | SAT not raised by a search that ends at code 31 | logic_bench |
| dummy_diffusion_on_vss | the drawn cell's outer dummy diffusions strapped to VSS instead of the well body | LVS of pa_core |
| segment_pullup_fast | the series switches' pull-up in seg_sw drawn as strong as the pull-down, so their gate edge reaches VB at once at the mode change | mode_peak |
| vb_clamp_on_x | rep_buf's VB clamp drawn with its drain on the X bus instead of VB | LVS of rep_buf |

The datasheet's figures come from the whole sign-off run of `.ci/run` on a
clean clone of commit 0745adf on this machine, which ended SIGNOFF PASS for
all eleven configurations. Its CPU time is recorded in the note on CI's run
cost, section 9. signoff/pending lists three open items, which gate nothing
in CI: the stretch row on IMD3 at 11 dBm (missed at three corners), the
power-up surge over mismatch samples, which no row judges yet, and one of
the project's own margins at a crossing outside CI, the high-power Rollett
factor of 1.15 at ff_cold_slow_passives (1.144) (datasheet, section 12).

## 4 Layout of the project

| Folder | Contents |
|---|---|
| spice | one SPICE subcircuit a block, and the levels that wire them |
| layout | one gdstk script a drawn block, and kit.py, the kit's layers and device drawing that they share |
| rtl | trim_sar in SystemVerilog and its self-checking testbench |
| benches | ngspice decks and the scripts that run and measure them |
| wigeon | measurement code, the AM-AM and AM-PM model, deck composition |
| flow | stock OpenROAD flow settings for the trim logic |
| signoff | sign-off configurations, locked limits and the pending list |
| tests | tests of the measurement code and the model, cases and planted faults |
| tools | gm/ID tables, plots, the layout picture, the floorplan and the mismatch statistics |
| doc | datasheet, review record and design notes |
| doc/plots | plots generated by tools/plots.py, tools/body_compare.py, tools/layout_png.py and tools/floorplan.py, the only generated files outside build besides the datasheet's tables (tools/datasheet.py) |
| build | RTL build, GDS and every sign-off run (not committed) |
