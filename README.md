# Cislane

Cislane is the sampling front end of one lane of a four-way interleaved 8-bit 2 GS/s ADC, built as a hard macro in IHP SG13G2.
Each side has a linearized npn13G2 emitter follower that drives a 400 fF cap_cmim sampling capacitor through a bootstrapped sg13_lv NMOS switch at 500 MS/s.
A cascode npn13G2 under each follower injects the current of a replica of the sampling load, so the follower current stays nearly constant while the capacitor charges.
A 6-bit current DAC, a comparator (a continuous PMOS preamplifier before an NMOS StrongARM latch, with swap switches at the held nodes) and a SystemVerilog successive-approximation controller trim the lane offset in production.
The buffer core is drawn in Magic and every lane bench simulates its extracted netlist.
The datasheet is `doc/datasheet.rst`.

```
                 VCCA 1.8 V                              VDD 1.2 V
                 +-------------------------+             +-----------------+
 inp --+-------->| Q1p follower            |--outp------>| bootstrapped    |--holdp--> ADC
       +--repp-->| Crp -> Q2p injector     |             | switch P        |
                 | M1p, M3p sinks          |<--holdp-----|                 |
                 | Csp 4 x 100 fF          |             |                 |
 inn --+-------->| Q1n ... Csn (mirror)    |--outn------>| switch N        |--holdn--> ADC
       +--repn-->|     cislane_buffer      |<--holdn-----| cislane_sampler |
                 +-------------------------+             +-----------------+
                    ^ vbn, vb2      ^ trim current           ^ trk, trkb
 cislane_bias ------+---idac--> cislane_trimdac <--trim[5:0] |
      |                                                      |
      +---icomp--+    clk -----------------------> cislane_clkgen --> clkc (test mode)
                 v
 holdp, holdn, test, swap, clkc --> cislane_comp (VCCA, VDD) --cmp--> cislane_trim (SystemVerilog) --trim[5:0], test, swap
```

## Results

Every figure below comes from the clean-clone sign-off run (`.ci/run`) of commit 3db0b50, which ran `signoff run` on both configurations.
Its reports are the `report.json`, `spec/table.md` and `spec/values.csv` of each configuration in `build/signoff/`.
The source column says what was simulated: "schematic, extracted core" is every cell of the lane from its schematic around the extracted buffer core (Magic's capacitances, parallel MOS fingers merged), "extracted" is the buffer core alone from its extraction, and "schematic" is the comparator bench, which holds no buffer.
The corners are tt, slow_cold, slow_hot, fast_cold and fast_hot, and the mismatch rows use 10 fixed seeds at each of their corners.
The lane bench integrates with a largest step of 2 ps, and row sfdr_halved_step reruns it at tt with 1 ps (`doc/notes/lane-transient-step.md`).
The model's figures come from the model bench, whose block runs use the same schematic cells and extracted core and the same 2 ps step.
The specification's rows and goal, locked in `signoff/cislane.limits.toml` and `signoff/cislane_buffer.limits.toml`, are given in the following table.

| Row | Limit | Figure | Run | Source | Status |
|---|---|---|---|---|---|
| function_typical (SINAD at tt) | at least 44 dB | 64.2 dB | 3db0b50 | schematic, extracted core | met |
| function (SINAD, every corner) | at least 44 dB | 58.7 dB (slow_cold) to 66.7 dB | 3db0b50 | schematic, extracted core | met |
| sfdr_typical (SFDR at tt, 960.9375 MHz) | at least 50 dBc | 64.8 dBc | 3db0b50 | schematic, extracted core | met |
| sfdr (SFDR, every corner) | at least 50 dBc | 58.9 dBc (slow_cold) to 67.3 dBc | 3db0b50 | schematic, extracted core | met |
| vce (largest npn13G2 VCE) | at most 1.5 V | 1.11 to 1.42 V (fast_cold) | 3db0b50 | schematic, extracted core | met |
| power (tt) | at most 18 mW | 13.5 mW | 3db0b50 | schematic, extracted core | met |
| bandwidth (switch on) | at least 1.6 GHz | 2.38 GHz (slow_hot) to 3.25 GHz | 3db0b50 | schematic, extracted core | met |
| noise (1 MHz to 20 GHz, .noise estimate) | at most 350 uVrms | 142 to 181 uVrms (fast_hot) | 3db0b50 | schematic, extracted core | met |
| stability (peaking) | at most 1 dB | 0 dB at every corner | 3db0b50 | schematic, extracted core | met |
| startup (either ramp order) | at most 2 us | 0.76 to 1.35 us (slow_cold) | 3db0b50 | schematic, extracted core | met |
| offset_trimmed (27 C, nominal supplies) | at most 1.0 mV | 0.008 to 0.36 mV (sample 8, ff search) | 3db0b50 | schematic, extracted core | met |
| offset_corner (same code at the corner) | at most 2.5 mV | 0.017 to 0.56 mV (sample 1, fast_hot) | 3db0b50 | schematic, extracted core | met |
| offset_pretrim_sigma (reported, stretch) | none | 2.29 mV at tt | 3db0b50 | schematic, extracted core | reported |
| buffer_sfdr (core alone, `signoff/cislane_buffer.toml`) | at least 50 dBc | 61.7 dBc (slow_cold) to 74.7 dBc | 3db0b50 | extracted | met |
| replica_hd3 (stretch) | at least 10 dB | -17.2 dB (-69.1 dBc joined, -86.3 dBc open) | 3db0b50 | schematic, extracted core | missed (stretch) |
| model_sfdr (stretch, reported) | none | 66.2 dBc at tt | 3db0b50 | model | reported |
| goal model_error_db (model_sfdr against sfdr_typical) | at most 3.0 dB | 1.46 dB (66.23 against 64.77 dBc) | 3db0b50 | model against schematic, extracted core | met |
| interleave_spur (stretch) | at most -60 dBFS | -69.7 dBFS (one seeded set) | 3db0b50 | model | met (stretch) |
| logic_bench (controller's self-checking bench) | 0 failures | 0 | 3db0b50 | Icarus | met |
| logic_reset (unknown outputs after reset, Icarus) | 0 | 0 | 3db0b50 | Icarus | met |
| flow_violations (stock OpenROAD flow) | 0 | 0 | 3db0b50 | routed layout | met |
| flow_slack (slow and fast, 5% derate) | at least 0 ns | +0.034 ns (setup, slow corner) | 3db0b50 | routed layout | met |

The project's own rows in `signoff/cislane.toml` from the same run are given in the following table.

| Row | Limit | Figure | Run | Source | Status |
|---|---|---|---|---|---|
| sfdr_halved_step (sfdr_typical's run at a 1 ps step, reported) | none | 64.76 dBc | 3db0b50 | schematic, extracted core | reported |
| goal lane_step_error_db (sfdr_halved_step against sfdr_typical) | at most 0.1 dB | 0.009 dB | 3db0b50 | schematic, extracted core | met |
| lv_voltage (sampler, mission mode) | at most 1.65 V | 1.49 to 1.61 V (fast_cold) | 3db0b50 | schematic, extracted core | met |
| lv_voltage_startup (whole lane, power-up) | at most 1.65 V | 1.14 to 1.26 V (fast_cold) | 3db0b50 | schematic, extracted core | met |
| startup_release (start-up branch at the end) | at most 1% | 2.9e-10 to 4.4e-8 % | 3db0b50 | schematic, extracted core | met |
| startup_current (follower current after start-up, Rc at the corner) | 2.0 to 5.0 mA | 2.22 (slow_cold) to 4.86 mA (fast_hot) | 3db0b50 | schematic, extracted core | met |
| m1_saturation (M1's least VDS less VDSsat, full scale) | at least 0 V | +0.013 V (slow_hot) to +0.046 V | 3db0b50 | schematic, extracted core | met |
| q2_headroom (Q2's least VCE, reported) | none | 0.140 V (fast_cold) to 0.210 V | 3db0b50 | schematic, extracted core | reported |
| noise_keeper (bootstrap keepers' noise share) | at most 1% | 0.0014 to 0.0022% | 3db0b50 | schematic, extracted core | met |
| noise_rppd (lone rppd against 4kT/R) | 0.95 to 1.05 | 1.000 at every corner | 3db0b50 | schematic, extracted core | met |
| trim_clamp | 0 | 0 in every sample | 3db0b50 | schematic, extracted core | met |
| trim_step (code 31 less code 32) | 0.2 to 0.4 mV | 0.249 to 0.604 mV, 19 of 50 outside (every slow_hot sample, four at slow_cold, four at fast_hot, one at tt) | 3db0b50 | schematic, extracted core | not met |
| comp_offset (sigma, 10 seeds, tt) | at most 1.4 mV | 1.70 mV | 3db0b50 | schematic | not met |
| comp_decision (ss, 27 C, 1.2 V) | at most 0.7 ns | 0.45 to 0.68 ns in all 10 samples | 3db0b50 | schematic | met |
| comp_kick (part of the kick that does not reverse, tt) | at most 0.1 mV | 0.00005 to 0.021 mV | 3db0b50 | schematic | met |
| dac_settling (at the controller's wait, tt) | at most 0.075 mV | 0.0715 mV | 3db0b50 | schematic, extracted core | met |

The buffer core's configuration passed DRC, LVS (130 devices and 12 ports), its row and its planted layout fault (a replica unit wired to the other side, caught by LVS) in the same run, and `tests/test_layout_centroid.py` puts every matched pair's centroids of the two sides 0.000 um apart.
The lane's three planted faults were caught in the same run: no start-up device failed row startup (1000 us at every corner), sampling switches typed 3u wide instead of 30u failed row bandwidth (0.54 to 1.21 GHz at every corner), and the second search pass without the inverted decision failed row logic_bench (363 failures).
comp_decision is met because the bias cell's new devices redrew the comparator bench's samples, and the samples that had no operating point before now have one; the cause of those failures was not found.
The whole `.ci/run` took 48 minutes on 8 cores, `signoff run` 47 minutes for `signoff/cislane.toml` and 1.2 minutes for `signoff/cislane_buffer.toml`, with 335 CPU minutes of bench time, 237 of them in the 50 trim samples and 45 in the six lane runs.
The datasheet gives every figure at each corner.

The follower's sinks M1 now run saturated at every corner, because vb2 is a VBE above the VGS difference of two M1-sized devices and so follows M1's VDSsat (`doc/notes/follower-headroom.md`).
That did not make the follower more linear: at the lane bench's earlier 20 ps step, the lane lost up to 2.6 dB of SFDR at tt and the slow corners against the design before it.
The follower's HD3 with the replica joined is set by the trim DAC's nonlinear current on the output node and then by Q2's VBE against the replica current (`doc/notes/follower-second-term.md`), so the replica costs the held samples some SFDR, as the following table from `make replica-worth` shows (extracted core, other cells from their schematics, runs named in the table).

| Corner | Plates | SFDR | SINAD | HD3, end of hold | HD3, sampling instant | Run |
|---|---|---|---|---|---|---|
| tt | joined | 64.8 dBc | 64.2 dB | -64.8 dBc | -68.2 dBc | `build/signoff/replica_worth` at d6280d3 |
| tt | open | 68.8 dBc | 67.5 dB | -68.8 dBc | -83.9 dBc | `build/signoff/replica_worth` at d6280d3 |
| slow_hot | joined | 60.4 dBc | 60.1 dB | -60.4 dBc | -64.3 dBc | `build/signoff/replica_worth` at d6280d3 |
| slow_hot | open | 64.9 dBc | 64.2 dB | -64.9 dBc | -70.8 dBc | `build/signoff/replica_worth` at d6280d3 |

The joined lane here gives the lane bench's SFDR within 0.01 dB, at the same 2 ps step.
The switch's turn-off adds about 4 dB of HD3 to the follower's with the replica joined, from the sampling instant to the end of hold.

What is open stands in `signoff/pending` with its reason, and the design notes in `doc/notes/` give the causes found so far:

- trim_step: 0.249 to 0.604 mV against 0.2 to 0.4 mV over the corners. The step is PTAT by design and spreads 2.4 over the corners against the window's 2.0.
- comp_offset: 1.70 mV sigma against 1.4 mV.
- comp_tail_driver: the comparator's tail switch takes its gate from a latch node of the enable level shifter, and a mend that was run redrew the samples and left one trim sample without an operating point.
- replica_hd3 (stretch): -17.2 dB against 10 dB, three designs recorded (`doc/notes/replica-attempts.md`).
- Crossed corners outside sign-off (run of commit b903ccf, at the lane bench's former 20 ps step, not rerun since): no lane operating point at ss, bcs, -20 C with both supplies low, 1.677 V on a sampler lv device at ss, wcs, -20 C with VDD high, and 0.081 and 0.078 mV of DAC settling at two hot ff corners.
- cpu_budget: the run takes longer than the 30-minute aim, and the same trim decks have taken from 237 to 404 CPU minutes in clean-clone runs.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic, KLayout, ngspice 45 with its XSPICE code models and the Icarus Verilog shared library for `d_cosim`, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the controller's flow, Python 3 with the packages in `requirements.txt`, and `signoff`.
`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Two commands set up and run everything:

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, netlists the cells, draws and extracts the buffer core and runs the lane bench at tt at its 2 ps step and at the halved step, printing its figures |
| `make test` | Installs the Python packages, netlists the cells, builds the controller, draws and extracts the buffer core, and runs the tests |

`make signoff` runs `signoff run` on each configuration in `signoff/`, and `.ci/run` installs the system packages, runs `make test`, runs the sign-off and prints `signoff/pending`, the list of what is not met or not built yet.
`make layout` draws the buffer core into `build/layout/` and writes its extracted netlist, with parallel MOS fingers merged, into `build/extracted/`.
`make plots` redraws the datasheet curves in `doc/figures/` from the sign-off run in `build/signoff/`, or from the `build/signoff/` folder that `CISLANE_RUN` names, and stores the layout figure that `klayout` drew with a 32-colour palette.
`make crossed` runs the track, startup, lane, dacstep and comp benches at five crossed corners that the sign-off corners do not combine (`crossed/cislane_crossed.toml`, outside CI) and writes `doc/crossed_corners.md`.
`make logic` runs the controller's testbench and reset test in Icarus, and `make flow` takes the controller through the stock OpenROAD flow into `build/flow/`.
`make records` runs the model's input-frequency sweep beside three lane points and its trimmed-offset and interleave draws, outside CI, and writes `doc/records.md` and two figures.
`make follower` runs the follower on a linear load at tt, slow_hot and slow_cold, the whole core with its DAC held off the outputs, and the replica bench, each at input common modes of 1.3, 1.4 and 1.5 V (`diagnostics/cislane_diagnostics.toml`, outside CI).
`make replica-worth` runs the lane at tt and slow_hot with the replica plates joined and open and prints their SFDR, SINAD and HD3 at the end of hold and at the sampling instant.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic each |
| `spice/` | The lane subcircuit with its estimated wire loads |
| `layout/` | Scripts that draw the buffer core (KLayout PCells, then Magic) |
| `rtl/` | The trim controller |
| `flow/` | The controller's OpenROAD flow script, its settings and constraints |
| `benches/` | ngspice testbenches |
| `cislane/` | Measurement code and bench scripts (Python) |
| `scripts/` | Datasheet curves, the crossed-corner page and the open-plate lane table |
| `signoff/` | Sign-off configurations (the lane, and the drawn buffer core), the locked limits and the pending list |
| `crossed/` | Configuration of the crossed corners, run by `make crossed` outside CI |
| `diagnostics/` | Configuration of the follower and open-plate lane diagnostics, run by `make follower` and `make replica-worth` outside CI |
| `tests/` | Tests of the measurement code and the model, the controller's testbenches in `tests/logic/`, and planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes and figures |
