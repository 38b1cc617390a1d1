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

Every figure below comes from the `.ci/run` of a clean clone of commit 349da60 with an empty HOME, which ran `signoff run` on both configurations.
In `signoff/cislane.toml` the buffer core is simulated from its extracted layout (Magic's capacitances, parallel MOS fingers merged), every other cell from its schematic, and the trim controller in `d_cosim`.
The corners are tt, slow_cold, slow_hot, fast_cold and fast_hot, and the mismatch rows use 10 fixed seeds at each of their corners.
No figure comes from a model. The specification's rows are given in the following table.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical (SINAD at tt) | at least 44 dB | 65.8 dB | met |
| function (SINAD, every corner) | at least 44 dB | 60.8 dB (slow_hot) to 66.6 dB | met |
| sfdr_typical (SFDR at tt, 960.9375 MHz) | at least 50 dBc | 66.6 dBc | met |
| sfdr (every corner, extracted) | at least 50 dBc | 61.2 dBc (slow_hot) to 67.2 dBc | met |
| vce (largest npn13G2 VCE) | at most 1.5 V | 1.43 V (fast_cold) | met |
| power (tt) | at most 18 mW | 14.1 mW | met |
| bandwidth (switch on, extracted) | at least 1.6 GHz | 2.37 GHz (slow_hot) to 3.27 GHz | met |
| noise (1 MHz to 20 GHz, .noise estimate) | at most 350 uVrms | 143 to 181 uVrms (fast_hot) | met |
| stability (peaking) | at most 1 dB | 0 dB | met |
| startup (either ramp order) | at most 2 us | 0.61 to 1.08 us (slow_cold) | met |
| offset_trimmed (27 C, nominal supplies) | at most 1.0 mV | 0.004 to 0.72 mV (sample 6, ff search) | met |
| offset_corner (same code at the corner) | at most 2.5 mV | 0.010 to 1.02 mV (sample 6, fast_cold) | met |
| offset_pretrim_sigma (reported) | none | 2.37 mV at tt | reported |
| buffer_sfdr (core alone, `signoff/cislane_buffer.toml`) | at least 50 dBc | 64.1 dBc (slow_hot) to 75.4 dBc | met, core alone from its extraction |
| replica_hd3 (stretch) | at least 10 dB | -20.0 dB (-71.0 dBc joined, -91.1 dBc open) | missed (stretch) |
| model_sfdr, interleave_spur, model_error_db | | model not built | open |
| logic_bench, logic_reset, flow_violations, flow_slack | | not built | open |

The project's own rows from the same run are given in the following table.

| Row | Limit | Result | Status |
|---|---|---|---|
| lv_voltage (sampler, mission mode) | at most 1.65 V | 1.61 V (fast_cold) | met |
| lv_voltage_startup (whole lane, power-up) | at most 1.65 V | 1.26 V (fast_cold) | met |
| startup_release (start-up branch at the end) | at most 1% | 1.1e-5 % | met |
| startup_current (follower bias after start-up) | 2.0 to 5.0 mA | 2.67 to 4.88 mA | met |
| noise_keeper (bootstrap keepers' noise share) | at most 1% | 0.002% | met |
| noise_rppd (lone rppd against 4kT/R) | 0.95 to 1.05 | 1.000 | met |
| trim_clamp | 0 | 0 in every sample | met |
| trim_step (code 31 less code 32) | 0.2 to 0.4 mV | 0.195 to 0.574 mV, 12 of 50 outside (every slow_hot sample, one at slow_cold and one at fast_cold) | not met |
| comp_offset (sigma, 10 seeds, tt) | at most 1.4 mV | 1.66 mV | not met |
| comp_decision (ss, 27 C, 1.2 V) | at most 0.7 ns | 0.45 to 0.81 ns, no figure for sample 2 (operating point) | not met |
| comp_kick (part of the kick that does not reverse, tt) | at most 0.1 mV | 0.00006 to 0.021 mV | met |
| dac_settling (at the controller's wait, tt) | at most 0.075 mV | 0.073 mV | met |

All of the lane's figures come from the schematic cells around the extracted buffer core.
What is not met or not built yet stands in `signoff/pending` with its reason, and the design notes in `doc/notes/` give the causes found so far.
The buffer core's configuration passed DRC, LVS, its row and its planted layout fault (a replica unit wired to the other side, caught by LVS) in the same run.
The lane's configuration took 72 minutes on 8 cores and the whole `.ci/run` about 76 minutes, against a budget of 60 and an aim of 30, with 550 CPU minutes of bench time, 439 of them in the 50 trim samples (8.8 CPU minutes a sample).

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with its XSPICE code models and the Icarus Verilog shared library for `d_cosim`, Icarus Verilog, Python 3 with the packages in `requirements.txt`, and `signoff`.
`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Two commands set up and run everything:

| Command | What it does |
|---|---|
| `make sim` | Installs the Python packages, netlists the cells, draws and extracts the buffer core and runs the lane bench at tt, printing its figures |
| `make test` | Installs the Python packages, netlists the cells, builds the controller, draws and extracts the buffer core, and runs the tests |

`make signoff` runs `signoff run` on each configuration in `signoff/`, and `.ci/run` installs the system packages, runs `make test`, runs the sign-off and prints `signoff/pending`, the list of what is not met or not built yet.
`make layout` draws the buffer core into `build/layout/` and writes its extracted netlist, with parallel MOS fingers merged, into `build/extracted/`.
`make plots` redraws the datasheet curves in `doc/figures/` from the last sign-off run.
`make crossed` runs the track, startup, lane, dacstep and comp benches at five crossed corners that the sign-off corners do not combine (`crossed/cislane_crossed.toml`, outside CI) and writes `doc/crossed_corners.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic each |
| `spice/` | The lane subcircuit with its estimated wire loads |
| `layout/` | Scripts that draw the buffer core (KLayout PCells, then Magic) |
| `rtl/` | The trim controller |
| `benches/` | ngspice testbenches |
| `cislane/` | Measurement code and bench scripts (Python) |
| `signoff/` | Sign-off configurations (the lane, and the drawn buffer core), the locked limits and the pending list |
| `crossed/` | Configuration of the crossed corners, run by `make crossed` outside CI |
| `tests/` | Tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes and figures |
