# wigeon-pa

wigeon-pa is a 2.45 GHz differential cascode power amplifier, delivered as a
hard macro for a 2.4 GHz IoT radio on SKY130. It gives at least 14 dBm
saturated into 50 Ohm from a 3.0 to 3.6 V PA rail (VPA), with bias and trim
circuits on a 1.62 to 1.98 V rail (VDD), from -40 to 105 C. Each
common-source device sits in its own isolated p-well over a deep n-well on
VPA, with a 4 kOhm body-to-drain resistor, so its body rises about one diode
drop above the source. This self-body-biasing lowers the threshold, moves the
gm3 null toward the output level and keeps the common-gate device saturated
over more of the cycle. The gate bias comes from a 1:100 replica of the
cell's repeating unit, fed from a weak-inversion reference through a 5-bit
DAC, and a production trim sets it to 18 mA of quiescent current.

The power cell pa_core is drawn (layout/pa_core.py) and every figure of the
amplifier below is simulated with its extracted netlist. The other blocks
are schematics with estimated wire loads.

## 1 Block diagram

The blocks are shown below. The baluns are lumped models with a Q of 12 and
lie outside the macro.

```
            balun_in                 pa_core (drawn)                     balun_out
 RFIN 50R --||||-- INP/INN --RG-- CS halves (own wells) -- CG halves -- OUTP/OUTN --||||-- RFOUT 50R
                             |    body 4k to drain        | VCAS   |          centre tap VPA
                             VB   replica 1:100 --------- X        out_damp (neutralisation,
                             |    pa_wells: npn of every well         common-mode RC)
                             |                            |
 bias_ref --IREF--> bias_dac (5 bit, VPA mirror) --IX--> X --> rep_buf (follower, clamp) --> VB
                       |                          cas_div (0.6 VPA) --> VCAS
                       +--ICOPY--> trim_cmp <-- ITRIM (tester, 90 uA)
                                      | CMP
 CLK RST_N TRIM_EN CODE_IN[4:0] --> trim_sar --> D[4:0] EN, CODE[4:0] DONE SAT
```

## 2 Pins

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| RFIN, RFOUT | RF | 50 Ohm input and output, through the baluns |
| VPA, VDD, VSS | supply | PA rail, bias and logic rail, ground |
| ITRIM | input | tester reference current in trim mode (90 uA) |
| CLK, RST_N, TRIM_EN | input | trim clock (1 us), reset, trim mode |
| CODE_IN[4:0] | input | fused code, used whenever TRIM_EN is low |
| CODE[4:0], DONE, SAT | output | search result, end of search, search ended at 0 or 31 |

## 3 Operating conditions

The figures hold under the conditions below.

| Condition | Value |
|---|---|
| VPA | 3.0 to 3.6 V |
| VDD | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Package, supply pins | 1 nH and 0.2 Ohm on each of VPA and VDD |
| Package, ground pins | 0.3 nH on each, with the input balun's return on a ground pin of its own |
| Trim | at 25 C, VDD 1.8 V, VPA 3.3 V, 90 uA on ITRIM, code then driven on CODE_IN |

## 4 Results

The figures below come from one whole run of `.ci/run` on a clean clone of
commit 3f195a8 (`signoff run signoff/wigeon_pa.toml`, the worst corner of each
row over tt, ss_hot, ss_cold, ff_cold and ff_hot). pa_core is its extracted netlist
(capacitance only) in every row, and the other blocks are schematics. No row
comes from the model yet. The function rows drive the amplifier at a rated
2 dBm of available power, which is above the saturation drive at four
corners and 1.0 dB below it at ff_cold (3.03 dBm). Rows
that are not met, and every part not yet built, are listed in
signoff/pending.

The rows are listed below, with the bench that made each figure.

| Row | Limit | Worst figure (corner) | Range over corners | Status | Bench |
|---|---|---|---|---|---|
| Output power after power-up, trim and rated drive, at typical | at least 14 dBm | 17.716 dBm (tt) |  | met | system (extracted cell) |
| Output power after power-up, trim and rated drive | at least 14 dBm | 15.425 dBm (ss_hot) | 15.425 to 18.947 | met | system (extracted cell) |
| Saturated output power into 50 Ohm | at least 14 dBm | 14.092 dBm (ss_hot) | 14.092 to 19.23 | met | sweep (extracted cell) |
| PAE at saturation, PA rail, drive power subtracted | at least 18 % | 27.617 % (ss_hot) | 27.617 to 46.373 | met | sweep (extracted cell) |
| AM-PM from 0 dBm output to 1 dB compression | at most 12 deg | 0.53811 deg (ff_cold) | 0.39452 to 0.53811 | met | sweep (extracted cell) |
| Power-cell quiescent current after trim, 25 C, worst mismatch sample | at least 14.76, at most 21.24 mA | 15.573 mA (ss_cold temp=25 sample 10) | 15.573 to 19.804 | met | trim, ten samples (extracted cell) |
| Peak voltage across any terminal pair of a common-source device at saturation | at most 1.98 V | 1.3412 V (ff_hot) | 1.2151 to 1.3412 | met | sweep (extracted cell) |
| Peak gate-drain voltage of a common-gate device at saturation | at most 5.5 V | 4.5606 V (ff_cold) | 3.0079 to 4.5606 | met | sweep (extracted cell) |
| Peak gate-source voltage of a common-gate device at saturation | at most 5.5 V | 1.9033 V (ff_cold) | 1.5223 to 1.9033 | met | sweep (extracted cell) |
| Least Rollett factor from 0.1 to 10 GHz | at least 1 | 1.4691 (ff_cold) | 1.4691 to 2.0458 | met | sparam, with package (extracted cell) |
| Bias and trim current, both rails, power cell excluded | at most 0.8 mA | 0.39731 mA (tt) |  | met | ibias (extracted cell) |
| Phase margin of the replica bias loop | at least 45 deg | 75.665 deg (ff_hot) | 75.665 to 87.578 | met | loop (extracted cell) |
| Reference settling after a supply ramp, to 2 % | at most 20 us | 5.1939 us (ss_hot) | 3.2212 to 5.1939 | met | startup (extracted cell) |
| IMD3 of the model against the transistors at 8 dBm total output | at most 2 dB | not measured |  | not measured | model, not built (none) |
| Self-checking testbench failures of the trim logic | at most 0 | 0 (tt) |  | met | logic, RTL (RTL and flow) |
| Checks made by the trim logic testbench | at least 32 | 136 (tt) |  | met | logic, RTL (RTL and flow) |
| Unknown outputs after reset in Icarus | at most 0 | 0 (tt) |  | met | logic, RTL (RTL and flow) |
| Routing and DRC violations of the trim logic in the stock flow | at most 0 | 0 (tt) |  | met | flow (RTL and flow) |
| Worst setup slack at slow and fast corners, 5 % derate | at least 0 ns | 597.35 ns (tt) |  | met | flow (RTL and flow) |
| Worst hold slack at slow and fast corners, 5 % derate | at least 0 ns | 0.0964 ns (tt) |  | met | flow (RTL and flow) |
| Power-cell quiescent current before trim (nominal code 14), 25 C | reported | 17.469 mA (tt temp=25 sample 1) | 13.751 to 22.352 | measured (stretch) | trim, ten samples (extracted cell) |
| Quiescent current drift from -40 to 105 C with the frozen code | reported | 19.387 % (tt temp=25 sample 1) | 17.393 to 20.531 | measured (stretch) | trim, ten samples (extracted cell) |
| IMD3 at 11 dBm total output, 20 MHz spacing, from the model | at most -30 dBc | not measured |  | not measured (stretch) | model, not built (none) |
| Small-signal gain at 2.45 GHz | at least 14 dB | 18.305 dB (ss_cold) | 18.305 to 19.823 | met (stretch) | sparam (extracted cell) |
| SAT raised by a search with ITRIM open | at least 1 | 1 (tt) |  | met | trim_open (extracted cell) |
| Highest voltage across a 1.8 V device terminal pair, trim with ITRIM open | at most 1.98 V | 1.9568 V (ss_cold) | 1.9338 to 1.9568 | met | trim_open (extracted cell) |
| SAT raised by the search at 25 C, worst mismatch sample | at most 0 | 0 (tt temp=25 sample 1) |  | met | trim, ten samples (extracted cell) |
| SAT raised by the trim that the function run loads | at most 0 | 0 (tt) |  | met | system (extracted cell) |
| Peak cell current during power-up, worst rail order | at most 21.24 mA | 21.243 mA (ff_cold) | 15.784 to 21.243 | missed | startup (extracted cell) |
| Reference current after power-up, lower rail order | at least 5 uA | 9.0974 uA (ss_cold) | 9.0974 to 10.117 | met | startup (extracted cell) |
| Cell current after power-up at code 14, lower rail order | at least 9 mA | 15.531 mA (ss_cold) | 15.531 to 19.046 | met | startup (extracted cell) |
| Headroom of X above the replica's floor | at least 0 V | 0.2806 V (ff_hot) | 0.2806 to 1.1867 | met | loop (extracted cell) |
| Room between X and VPA less 0.5 V | at least 0 V | 0.4013 V (ss_cold) | 0.4013 to 1.4153 | met | loop (extracted cell) |

The drive sweep at tt and at ss_hot, the corner with the least output power,
is shown below (generated by tools/plots.py from the same run's sweep
tables).

![Drive sweep at tt](doc/plots/sweep_tt.png)
![Drive sweep at ss_hot](doc/plots/sweep_ss_hot.png)

The drawn power cell is signed off by signoff/pa_core.toml: DRC (KLayout and
Magic), LVS, and the row iq_core at five corners with ten samples
(18.27 to 20.19 mA over the 50 samples, same run). The drawn cell is shown below (generated by tools/layout_png.py
from the GDS).

![Drawn power cell](doc/plots/pa_core_layout.png)

## 5 Use

Two commands set up a fresh machine and run the main job, the system bench at
typical (power-up, trim at 25 C, reload through CODE_IN, reset pulse, rated
drive), or the tests:

```
make setup system
make setup test
```

`make sim BENCH=sweep CORNER=ss_hot` runs one bench at one corner,
`make signoff` runs every check, and `make layout` draws the power cell into
build/gds. `make setup` stops with a list of every missing tool, and of the
kit if $PDK_ROOT/sky130A is absent, before it installs the Python packages.
`make plots` redraws the datasheet's curves in doc/plots (tools/plots.py)
from the newest sweep, sparam and trim runs, whether left by `make signoff`
or by `make sim`, and fails naming the run that it needs when one is
missing. Runs outside CI are `make sweep-tight` (the sweep's
convergence check), `make mismatch` (200 fixed-seed samples of the trimmed
and untrimmed cell current at tt) and `make crossings` (every block's
shortest bench at the corners that the ranges allow beyond the five).

The sign-off command `signoff` is a tool that the project needs, with
ngspice, Icarus Verilog, Yosys, OpenROAD, KLayout, Magic, Netgen and the
SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is
signed off. While any row is open the run ends SIGNOFF OPEN, and
signoff/pending gives the reason for each.

A composed deck can be rerun by hand from its run folder under
build/signoff, with the .spiceinit of that configuration's spice folder
copied beside it. signoff's start-up file sets ngbehavior=hsa, which makes
ngspice choose SKY130's model bin per finger. Without it the bias point
moves.

### 5.1 Production trim

`make trim-part CORNER=ss_hot SEED=3` does to one part what the production
tester does. The part is one mismatch sample of the corner, run through the
configuration signoff/tester/tester.toml, which CI does not run. signoff sim
draws no fewer than two samples, so SEED selects the draw (`--seed`) and the
part is its first sample, whose ngspice seed is `SEED * 10000 + 1`. The second
sample is trimmed beside it and left in build/tester, but is not judged.

The search runs at the tester's conditions of section 3, and its code, DONE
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

The two parts below were run with `make trim-part` (trim_part bench, tester
configuration, extracted pa_core and schematic of the other blocks). Both
pass.

| Run | Code | DONE, SAT | Cell current, 25 C | -40 C | 105 C |
|---|---|---|---|---|---|
| CORNER=tt SEED=1 (sample 10001, 1.8 V and 3.3 V) | 15 | 1, 0 | 18.567 mA | 15.480 mA (-16.62 %) | 21.993 mA (+18.45 %) |
| CORNER=ss_hot SEED=3 (sample 30001, 1.62 V and 3.0 V) | 21 | 1, 0 | 15.592 mA | 12.698 mA (-18.56 %) | 18.725 mA (+20.10 %) |

## 6 Layout of the project

| Folder | Contents |
|---|---|
| spice | one SPICE subcircuit a block, and the levels that wire them |
| layout | the gdstk script that draws pa_core |
| rtl | trim_sar in SystemVerilog and its self-checking testbench |
| benches | ngspice decks and the scripts that run and measure them |
| wigeon | measurement code, the AM-AM and AM-PM model, deck composition |
| flow | stock OpenROAD flow settings for the trim logic |
| signoff | sign-off configurations, locked limits and the pending list |
| tests | tests of the measurement code and the model, cases and planted faults |
| tools | gm/ID tables, plots, the layout picture and the mismatch statistics |
| doc | review record and design notes |
| doc/plots | plots generated by tools/plots.py and tools/layout_png.py, the only generated files outside build |
| build | RTL build, GDS and every sign-off run (not committed) |
