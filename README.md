# bazlc

bazlc is a differential LC VCO hard macro for the clock PLL of an accelerator chip, on IHP SG13G2 (sg13_lv devices), tuned over 4.6 to 5.0 GHz from a regulated 1.14 to 1.26 V supply over 0 to 110 C. Its main figure is close-in phase noise.

The core is complementary: a PMOS cross-coupled pair to vdd and an NMOS pair cross-coupled through MIM capacitors with its gates biased from a replica, aiming at an odd-symmetric I-V curve whose even-order term a2 mixes little tail noise and device 1/f noise up around the carrier. A two-bit PMOS balance trim is held at code 3, where both the DC fit and the tail-tone sideband at typical are lowest. Swept about each code's own oscillating operating point, a2/a1 stays between 0.46 and 0.48 per volt over the four codes, so the trim does not bring a2 to zero, and balance would need about 2 mA of extra current into the centre tap or twice the PMOS width (doc/failures.rst). The main path from tail current to frequency turned out to be the NMOS pair's triode capacitance, which a narrow NMOS pair keeps small. The benches compare the core with a conventional NMOS-only core run at the same tail current and amplitude.

```
              vdd
               |
      [core: pmos pair + 2-bit trim] <- t1 t0
       tp |                    | tn
          +--[coil 1 nH, Q 10]-+      centre tap ct
          +--[varactor]--------+ <- vtune (well through Rw, Cw to ct)
          +--[bank, 3 bits]----+ <- b2 b1 b0
          +--[cml buffer]-> outp outn -> divider input
      [core: nmos pair, mim-coupled gates at vbn]
               | tail
      [tail: 1:30 mirror, vbn replica, enable] <- iref, en
               |
              vss
```

## Blocks

| Cell | File | Ports |
|---|---|---|
| core | spice/core.spice | tp tn tail vbn t0 t1 vdd vss |
| tail | spice/tail.spice | tail nbias vbn iref en vdd vss |
| varactor | spice/varactor.spice | tp tn vtune ct vss |
| bank | spice/bank.spice | tp tn ct b0 b1 b2 vdd vss |
| buffer | spice/buffer.spice | tp tn outp outn nbias en vdd vss |
| coil | spice/coil.lib | tp tn ct |
| bazlc (top level, with estimated loads on the rails between cells) | spice/bazlc.spice | vdd vss iref en b0 b1 b2 t0 t1 vtune outp outn |
| bazlc_vco (real-number model) | model/bazlc_vco.sv | en band[2:0] trim[1:0] vtune (real), clk amplitude (real) |
| bazlc_ctrl (control logic) | rtl/bazlc_ctrl.sv | clk rst_n en_req band_req[2:0] trim_req[1:0], en band[2:0] trim[1:0] ready |

The coil is a lumped model (two 0.5 nH halves with series loss for Q = 10 at 4.8 GHz), because the kit has no inductor model. The bank switches each bit's unit MIM plates to vss through an NMOS, and an off bit's plates are held at the centre tap, the tank's common mode, so that no device of the bank sees much more than the supply (doc/voltages.rst). The varicaps of both cores use sg13_hv_svaricap_tlevc, which `make models` writes from the kit's varicap with one change to its well diode (doc/failures.rst). LVS knows the varicap only by the kit's name, so signoff/core.toml compares the drawn varactor with a copy of the schematic that uses that name.

## Control logic

rtl/bazlc_ctrl.sv sits beside the macro in the PLL's 100 MHz clock domain and drives en, b2 to b0 and t1, t0. Every output is a register. An asynchronous reset (rst_n low) sets en = 0, band = 4, trim = 3 and ready = 0.

| Event | Response |
|---|---|
| reset released | en stays low for 6000 cycles (60 us) while vbn settles, since vbn comes within 0.1% 54.5 us after power-up at ss (bias bench) |
| en_req high, bias settled | en rises with the requested band and trim, and ready rises 25 cycles (250 ns) later |
| band_req changes with en high | the new code is applied once ready is high, and ready falls for 10 cycles (100 ns) |
| trim_req changes with en high | the new code is applied once ready is high, and ready falls for 25 cycles (250 ns) |
| a request made while ready is low | held and applied when the settle in progress ends, the latest value winning |
| en_req low | en and ready fall on the next clock, and band and trim follow their requests directly |

The enable count covers start-up (t90 7.95 ns at ss) and the well filter, which leaves the frequency 0.4 MHz low 245 ns after enable at ss (settle bench). The band count covers a band bit switched off, which is within the reading's scatter of about 0.6 MHz from 25 ns at tt, ss and ff. A trim step moves the well with the tank's common mode and is still 0.5 to 0.9 MHz short 250 ns after it, so a trim change waits as long as enable (settle_change bench, doc/readings.rst).

## Pins

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, regulated |
| iref | input | 100 uA sunk into the mirror diode |
| en | input | high runs the oscillator, low takes core and buffer to zero current and leaves the bias (about 0.2 mA) on |
| b2, b1, b0 | input | band code, 0 is the highest band |
| t1, t0 | input | PMOS balance trim, held at the code in benches/trim.spice |
| vtune | input | 0.2 V to vdd - 0.2 V from the loop filter (1 kohm source), Kvco positive |
| outp, outn | output | CML clock into a divider's input |

## Results

The figures below come from `.ci/run` on a clean clone with an empty HOME at commit 5f35be7 (25 minutes on 8 cores, SIGNOFF PASS on bazlc, core, bank and buffer); the table is that run's spec/table.md. Every transistor figure was simulated with core, tail, bank and buffer as Magic extracts them (capacitance only), with the parallel fingers of each transistor merged into one device with ng by layout/merged.py, the varactor as its schematic's varicaps within Magic's extraction of the rest of its layout (layout/varactor_extracted.py), the coil as a lumped model and the rails between cells loaded as the floor plan estimates (doc/floorplan.rst). The model is fitted to these netlists and checked against them. A netlist with one device a finger, as Magic writes it, carries more device capacitance in the kit's model and runs lower in frequency, so neither these figures nor the model hold for it (doc/failures.rst, "Extracted fingers and the kit's multi-finger model"). signoff names these rows "configured" in values.csv, its word in a configuration of kind models for rows run on netlists the configuration gives rather than on a schematic. The phase-noise figures are estimates. The model row comes from model/bazlc_vco.sv in Icarus against the transistors, fitted afresh at each corner, with its error 0.242% at tt, 0.188% at ss and 0.357% at ff (doc/model.rst). The logic rows come from Icarus, and the flow rows from the stock OpenROAD flow at its slow and fast corners. The last two rows are the project's own. One is the largest voltage between any two terminals of any thin-oxide device, which the model cards limit to 1.5 V (doc/voltages.rst). The other runs model/bazlc_vco_tt.params, the typical fit that is handed over with the model, as committed against the transistors at tt, held to the same 1%. That file was written by `make model/bazlc_vco_tt.params` at commit 43969fd, before the bank's unit plates were set 0.2 um further apart, and reads 0.247% at most at tt in this run, against 0.242% for the fresh fit (doc/model.rst). doc/datasheet.md gives the same run over corners, with its curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole oscillator oscillates in band at mid code and mid tuning voltage (transistors) | at least 4.6, at most 5 | 4.7166 | GHz | tt | 4.7166 | 4.7166 | met |
| supply current, core, tail, buffer and bias, oscillating (transistors) | at most 6 | 4.5478 | mA | tt | 4.5478 | 4.5478 | met |
| lowest frequency over band codes and tuning range (extracted transistors) | at most 4.6 | 4.494 | GHz | ff | 4.337 | 4.494 | met |
| highest frequency over band codes and tuning range (extracted transistors) | at least 5 | 5.2266 | GHz | ss | 5.2266 | 5.3153 | met |
| smallest overlap of frequency-adjacent sub-bands within 4.6 to 5.0 GHz (extracted transistors) | at least 0 | 113.4 | MHz | ss | 113.4 | 153.7 | met |
| smallest differential peak amplitude over the band, buffer loaded by the divider (extracted transistors) | at least 0.5 | 0.74688 | V | ss | 0.74688 | 0.84412 | met |
| enable to 90% of final amplitude (transistors) | at most 50 | 7.7441 | ns | ss | 7.7441 | 7.7441 | met |
| estimated phase noise at 1 MHz offset, from extracted .noise (estimate) | at most -107 | -112.94 | dBc/Hz | ff | -113.06 | -112.94 | met |
| estimated phase noise at 1 MHz offset (estimate) | at most -114 | -113.06 | dBc/Hz | tt | -113.06 | -113.06 | missed (stretch) |
| 20 MHz tail tone of 5% of tail current, FM sideband below the reference core's, mid-band, trim at the typical code (transistors) | at least 10 | 17.012 | dB | ff | 17.012 | 24.832 | met |
| tail-tone FM sideband rejection (transistors) | at least 20 | 20.738 | dB | tt | 20.738 | 20.738 | met (stretch) |
| largest frequency error of the real-number model against the transistors (model) | at most 1 | 0.35712 | % | ff | 0.1881 | 0.35712 | met |
| supply pushing at mid-band (transistors), reported only | no limit | -272.12 | MHz/V | tt | -272.12 | -264.25 | measured (stretch) |
| spread of a2/a1 from the DC sweep of the core, fixed-seed mismatch, reported only | no limit | 0.011618 | 1/V | tt, sigma of 20 samples | 0.011618 | 0.011618 | measured (stretch) |
| self-checking bench of the control logic around the real-number model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 5.934 | ns | tt | 5.934 | 5.934 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1821 | ns | tt | 0.1821 | 0.1821 | met |
| violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| largest voltage between any two terminals of a thin-oxide device in core, tail, bank and buffer, codes 0, 4 and 7 (transistors) | at most 1.5 | 1.4434 | V | tt | 1.421 | 1.4434 | met |
| largest frequency error of model/bazlc_vco_tt.params, the typical fit handed over with the model, against the transistors (model) | at most 1 | 0.24727 | % | tt | 0.24727 | 0.24727 | met |

The drawn cells' own rows, from the same run on their extracted netlists:

| Configuration | Row | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| core | core current into the tail block (mA) | 2.7 to 3.3 | 2.931 | 2.822 | 3.064 |
| bank | Q of the MSB branch switched on, 4.8 GHz | at least 25 | 64.5 | 53.5 | 64.4 |
| buffer | differential peak into the divider at 5.0 GHz (V) | at least 0.25 | 0.505 | 0.540 | 0.436 |

The 20 MHz tone of 150 uA gives FM sidebands of -35.7, -41.3 and -32.0 dBc on the complementary core at tt, ss and ff, against -15.0, -16.5 and -15.0 dBc on the NMOS-only reference. The same bench with the tone set to zero read at least 31 dB lower with bank and buffer as schematics (doc/readings.rst). The rejection falls towards the top of vtune: 33.8 and 20.2 dB at the two ends at ss, and 14.5 and 12.9 dB at ff (runs outside CI at commit 9cfa821, bank and buffer as schematics, doc/readings.rst).

| Phase noise (estimate) | tt | ss | ff |
|---|---|---|---|
| complementary core, 1 MHz | -113.1 | -112.9 | -112.9 dBc/Hz |
| complementary core, 100 kHz | -88.0 | -87.3 | -89.2 dBc/Hz |
| NMOS-only reference, 1 MHz | -104.5 | -106.0 | -104.0 dBc/Hz |
| NMOS-only reference, 100 kHz | -78.1 | -79.7 | -78.0 dBc/Hz |

At 100 kHz the complementary core lies 9.9 dB below the reference at tt (7.6 to 11.2 dB over the corners). In the reference the tail current (-80.2 dBc/Hz at 100 kHz) and the NMOS pair's own noise (-82.8 dBc/Hz) dominate, because its a2 turns both into frequency at about 47 MHz/mA. The complementary core turns tail current into frequency at 9.7 MHz/mA and its NMOS pair's noise at 0.6 MHz/mA, so its close-in noise is set by the PMOS pair (-91.1 dBc/Hz at 100 kHz, -10.3 MHz/mA per device), the tail (-93.8 dBc/Hz) and the well node (-99.4 dBc/Hz). At 1 MHz the Leeson term (-117.1 dBc/Hz at tt, Q = 8.9, F = 4.6) and the FM terms of the well, the tail and the PMOS pair (-119 to -121 dBc/Hz each) are of the same size, which leaves the stretch row of -114 dBc/Hz 0.9 dB short. Three attempts on those terms are recorded in doc/failures.rst. The best reached -114.8 dBc/Hz but lost the tail-tone stretch row, so none was kept.

signoff/pending lists what is not met, with its figures. The phase-noise stretch row is one. The tail mirror is another: it runs in shallow triode while the core oscillates (tail_margin_v -12 mV at tt, -42 mV at ss), and that is out of reach, because in this voltage-limited core the mirror's edge is what limits the swing. The balance of the core is the third, which the trim cannot reach (doc/failures.rst). It also lists what is not built yet: the band-select search, and a fix for supply pushing, which stays close to Kvco.

![sub-bands](doc/tuning.png)

The plot shows each band code's range over the tuning voltage at the three corners, from the tune bench of the same CI run (every cell extracted). It is made by `python3 doc/plot_tuning.py build/signoff/bazlc/spec/tune doc/tuning.png` after a sign-off run.

## Layout

layout/core.py draws core, tail and varactor with the kit's PCells into build/layout/ (never committed), and layout/bank.py and layout/buffer.py draw bank and buffer with the same few functions, which they import from it. Every cell is laid out about its own axis so that tp and tn see the same devices and wiring.

| Cell | Size (um) | Layout |
|---|---|---|
| core | 31.8 x 137.5 | PMOS and NMOS pairs interdigitated with dummies, drains on two tank rails mirrored about the axis, coupling and trim MIMs mirrored |
| tail | 141.8 x 179.2 | mirror and diode in one array of L = 1 um fingers with dummies at both ends, vbn filter plates below |
| varactor | 115.2 x 174.3 | four varicaps in two mirrored pairs, the fixed MIM pair, the well filter's four plates |
| bank | 51.6 x 104.9 | 14 unit plates of 8.97 um in two mirrored columns, their Metal5 bottom plates 0.6 um apart on TopMetal1 straps, each bit's switch on the axis as two mirrored halves, pull-downs, bias resistors and drive inverters at the end away from the tank |
| buffer | 111.6 x 45.0 | CML pair ABBA with dummies, loads beside the drains, coupling MIMs and gate resistors mirrored, tail mirror and enable switch in one array |

signoff/core.toml checks DRC, LVS and extraction of core, tail and varactor and holds the tail block's core current. signoff/bank.toml and signoff/buffer.toml do the same for one cell each, with the MSB branch's Q (char_bank) and the buffer's swing into the divider at 5 GHz (char_buffer) as their rows. signoff/bazlc.toml simulates every cell as extracted (capacitance only). The coil stays a lumped model, and the rails between cells carry loads estimated from the floor plan in doc/floorplan.rst.

![drawn cells](doc/layout.png)

From the left: core, tail, varactor, bank and buffer, plotted by `make doc/layout.png`.

layout/rules.py measures two of the kit's rules on the drawn cells in addition to the kit's DRC. LU.b asks that every part of an N+ area outside a well (Activ without pSD or nSD.block, in PWell) lies within 20 um of a substrate tie (P+ Activ in PWell). The wide-metal spacing rules (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR) ask for 0.22 um on Metal1 beside a line wider than 0.3 um and 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, over a parallel run above 1 um, 0.6 um where both width and run exceed 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. It measures LU.b at every point of N+ rather than per shape as the kit's deck does. It measures the wide-metal rules without KLayout's shielding, so that a wide line beside another wide line counts: the kit's deck, which signoff's drc runs, takes the neighbour's own edge as a shield there and passes two wide plates side by side, as it passed the bank's at 0.4 um. `make rules` prints, for each file and rule, the count of violations and the worst figure, and exits with 1 on a violation and 2 on a file it cannot measure.

## Running

The work needs ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Magic, Python 3.11 and `signoff`, the sign-off command installed on these machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine these two commands do all the set-up:

```
make typ     # whole oscillator at typical: frequency, amplitude, supply current
make test    # installs the bazlc Python package the bench scripts use, then runs pytest
```

Other runs:

| Command | Runs |
|---|---|
| `make signoff CFG=bazlc` | `signoff run` on signoff/bazlc.toml, every bench at every corner |
| `make pn CORNER=ss` | the phase-noise estimate at one corner |
| `make model-check CORNER=ss` | the model bench at one corner: block runs, the fit, the model in Icarus against the whole oscillator, f_err_pct (doc/model.rst) |
| `make model/bazlc_vco_tt.params` | the typical fit that is handed over with the model and that the logic bench runs |
| `signoff sim signoff/bazlc.toml model_file --corner tt` | model/bazlc_vco_tt.params as committed against the whole oscillator at tt |
| `make datasheet` | doc/datasheet.md and its plots from the last `signoff run` of signoff/bazlc.toml |
| `python3 benches/logic.py` | the control logic's testbench around the model and its reset test in Icarus |
| `sh flow/run.sh` | the control logic through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners with a 5% derate |
| `make trim` | the dc bench and the FM sideband over the four trim codes at typical |
| `make fm-mim` | the fm bench on a copy whose varicaps are replaced by equal MIM in both cores (exits non-zero when that copy misses the rejection row, as it does) |
| `make models` | build/models/svaricap_tlevc.lib from the kit |
| `make signoff CFG=core` | `signoff run` on signoff/core.toml: DRC, LVS and extraction of core, tail and varactor, and the tail block's row |
| `make signoff CFG=bank`, `CFG=buffer` | `signoff run` on signoff/bank.toml or signoff/buffer.toml: DRC, LVS and extraction of that cell and its own row |
| `make layout` | build/layout/core.gds, tail.gds, varactor.gds, bank.gds and buffer.gds from layout/core.py, bank.py and buffer.py, and the varactor's netlist build/layout/varactor_extracted.spice |
| `make extracted` | core, tail, bank and buffer as Magic extracts them, with their parallel fingers merged by layout/merged.py (doc/failures.rst), which signoff/bazlc.toml simulates |
| `make rules` | layout/rules.py on every GDS in build/layout |
| `make doc/layout.png` | the plot of the five drawn cells |
| `signoff sim signoff/bazlc.toml settle --corner tt` | frequency 50 ns, 200 ns and 1 us after enable |
| `signoff sim signoff/bazlc.toml settle_change --corner tt --at change=1` | frequency after band bit 0 switched off (change=0) or the trim taken from 3 to 0 (change=1) |
| `signoff sim extra/crossings.toml BENCH --corner ss_passive_fast` | a bench at a crossing of passives against transistors (doc/crossings.rst) |

CI (.ci/run) first runs `make typ` on its fresh clone, so that it fails whenever that command needs a step it does not take. It then runs `make test`, builds the layouts and their extracted netlists, runs `make rules`, prints signoff/pending and runs `signoff run` on every configuration in signoff/.

## Benches

Each bench prints its figures as `name = value`. typ, osc, startup, dc and push are plain ngspice decks. tune, fm and pn are Python command benches that run their decks side by side, one thread each. Every frequency and sideband is read with the trapezoidal method at a 5 ps step, and from at least 250 ns after enable (doc/readings.rst).

| Bench | Figures | Method |
|---|---|---|
| typ | f0_ghz, vdiff_v, idd_ma | whole oscillator at code 4, vtune = vdd/2, started from en low with seeded tank noise, read from 252 to 280 ns |
| osc | vdiff_min_v, vbuf_min_v, tail_margin_v, vterm_max_v | codes 0, 4 and 7 at their extreme vtune, 35 ns each; the mirror's saturation voltage from a copy of it at the running gate bias; the largest voltage between any two terminals of every sg13_lv device from 20 to 35 ns, read by `python3 -m bazlc.terminals` (doc/voltages.rst) |
| tune | f_low_ghz, f_high_ghz, overlap_min_mhz, kvco_max_mhz_v | one run for each end of vtune, the codes stepped in chains that switch bits on, each read over the 10 ns before the next change |
| startup | t90_ns, t90_current_ns | from en low, tank noise sized from .noise, 300 ns |
| dc | a1, a2, a3, a2_a1, v0_pred_v, a2_a1_t0 to a2_a1_t3, vcm_t0_v to vcm_t3_v, vtail_t0_v to vtail_t3_v | quasi-static sweep of the core about each trim code's own oscillating averages of ct and the tail node, vbn at the enabled operating point |
| fm | rejection_db, sb_core_dbc, sb_ref_dbc, ct_20mhz_mv, gate_well_20mhz_mv | both cores at code 4, each in a deck of its own, with a 20 MHz tone of 150 uA into the tail, read over four tone periods from 250 ns |
| pn | l_1mhz_dbc, l_1mhz_leeson_dbc, l_1mhz_fm_dbc, q, f_noise | .noise and short transients for the sensitivities |
| push | mhz_per_v | code 4 at vdd plus and minus 60 mV, read from 252 ns |
| model | f_err_pct, t90_ns, period_jitter_fs | block runs fit the real-number model, which Icarus runs at six points of the whole oscillator that the fit never sees (doc/model.rst) |
| model_file | f_err_pct | model/bazlc_vco_tt.params as committed, in Icarus against the same six points of the whole oscillator at tt, without fitting |
| logic | failures, unknown_outputs | benches/logic_tb.sv checks the control logic cycle by cycle around the model, and benches/logic_reset_tb.sv counts X or Z outputs from power-up and after reset |
| flow | setup_slack_ns, hold_slack_ns, drc_violations | flow/run.sh, the stock flow with the slow and fast corners, then each corner timed alone on the routed design with its parasitics and the derate |

The phase-noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the Leeson term takes F from .noise at the quiescent point, and the FM terms multiply sensitivities from transients by noise densities from .noise.

## Documents

- doc/design_review.rst: the review's findings and the bench that covers each
- doc/failures.rst: design failures met, with cause and fix
- doc/crossings.rst: runs at the crossings of the supply against the device corners
- doc/datasheet.md: the datasheet, generated by `make datasheet`
- doc/model.rst: the real-number model, its fit and its error at each corner
- doc/readings.rst: the time step, the reading windows, the zero-tone floor of the fm bench, fm across vtune, settling after a band or trim change and the other records that back the readings
- doc/voltages.rst: the largest terminal voltages of the thin-oxide devices at each corner

The reference is M. Rodwell, "Oscillator phase noise", UCSB ECE 145B / 218B notes.
