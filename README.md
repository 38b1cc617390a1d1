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

Every figure below comes from the `signoff run signoff/cislane.toml` of `.ci/run` on a clean clone of commit 415ea7f, with all cells simulated from their schematics (no layout is drawn yet) and the trim controller in `d_cosim`.
The corners are tt, slow_cold, slow_hot, fast_cold and fast_hot, and the mismatch rows use 10 fixed seeds at each corner.
No figure comes from a model or an extracted layout.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical (SINAD at tt) | at least 44 dB | 68.7 dB | met |
| function (SINAD, every corner) | at least 44 dB | 65.0 dB (slow_hot) to 68.7 dB | met |
| sfdr_typical (SFDR at tt, 960.9375 MHz) | at least 50 dBc | 70.9 dBc | met |
| sfdr (every corner) | at least 50 dBc, extracted | 65.4 dBc (slow_hot) to 70.9 dBc | met on the schematic, core not drawn |
| vce (largest npn13G2 VCE) | at most 1.5 V | 1.44 V (fast_cold) | met |
| power (tt) | at most 18 mW | 13.5 mW | met |
| bandwidth (switch on) | at least 1.6 GHz, extracted | 3.47 GHz (slow_hot) to 5.55 GHz | met on the schematic, core not drawn |
| noise (1 MHz to 20 GHz, .noise estimate) | at most 350 uVrms | 150 to 194 uVrms (fast_hot) | met |
| stability (peaking) | at most 1 dB | 0 dB | met |
| startup (either ramp order) | at most 2 us | 0.22 to 0.69 us (slow_cold) | met |
| offset_trimmed (27 C, nominal supplies) | at most 1.0 mV | 0.12 to 4.29 mV, 37 of 50 samples over | not met |
| offset_corner (same code at the corner) | at most 2.5 mV | 0.003 to 5.40 mV, 15 of 50 samples over | not met |
| offset_pretrim_sigma (reported) | none | 2.14 mV at tt | reported |
| replica_hd3 (stretch) | at least 10 dB | 12.5 dB (-90.2 dBc joined) | met |
| model_sfdr, interleave_spur, model_error_db | | model not built | open |
| logic_bench, logic_reset, flow_violations, flow_slack | | not built | open |

The project's own rows from the same run are given in the following table.

| Row | Limit | Result | Status |
|---|---|---|---|
| lv_voltage (sampler, mission mode) | at most 1.65 V | 1.61 V (fast_cold) | met |
| lv_voltage_startup (whole lane, power-up) | at most 1.65 V | 1.26 V | met |
| startup_release (start-up branch at the end) | at most 1% | 1.1e-5 % | met |
| startup_current (follower bias after start-up) | 2.0 to 5.0 mA | 2.63 to 4.83 mA | met |
| noise_keeper (bootstrap keepers' noise share) | at most 1% | 0.002% | met |
| noise_rppd (lone rppd against 4kT/R) | 0.95 to 1.05 | 1.000 | met |
| trim_clamp | 0 | 1 in sample 10 at every corner | not met |
| trim_step (code 31 less code 32) | 0.2 to 0.4 mV | 0.07 to 0.61 mV | not met |
| comp_offset (sigma, 10 seeds, tt) | at most 1.4 mV | 4.04 mV | not met |
| comp_decision (ss, 27 C, 1.2 V) | at most 0.7 ns | 0.78 ns, 4 of 10 seeds undecided | not met |
| dac_settling (at the controller's wait) | at most 0.075 mV | 0.13 mV | not met |

What is not met or not built yet stands in `signoff/pending` with its reason, and the design notes in `doc/notes/` give the causes found so far.
The run took 44 minutes on 8 cores and 338 CPU minutes of bench time, 297 of them in the trim bench.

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
