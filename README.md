# Cislane

Cislane is the sampling front end of one lane of a four-way interleaved 8-bit 2 GS/s ADC, built as a hard macro in IHP SG13G2.
Each side has a linearized npn13G2 emitter follower that drives a 400 fF cap_cmim sampling capacitor through a bootstrapped sg13_lv NMOS switch at 500 MS/s.
A cascode npn13G2 under each follower injects the current of a replica of the sampling load, so the follower current stays nearly constant while the capacitor charges.
A 6-bit current DAC, a comparator and a SystemVerilog successive-approximation controller trim the lane offset in production.
The datasheet is `doc/datasheet.rst`.

```
                 VCCA 1.8 V                              VDD 1.2 V
                 +-------------------------+             +-----------------+
 inp --+-------->| Q1p follower            |--outp------>| bootstrapped    |--holdp--> ADC
       +--repp-->| Crp -> Q2p injector     |             | switch P        |
                 | M1p, M3p sinks          |<--holdp-----|                 |
                 | Csp 400 fF              |             |                 |
 inn --+-------->| Q1n ... Csn (mirror)    |--outn------>| switch N        |--holdn--> ADC
       +--repn-->|     cislane_buffer      |<--holdn-----| cislane_sampler |
                 +-------------------------+             +-----------------+
                    ^ vbn, vb2      ^ trim current           ^ trk, trkb
 cislane_bias ------+---idac--> cislane_trimdac <--trim[5:0] |
 clk ---------------------------------------------> cislane_clkgen --> clkc
 holdp, holdn, test, swap --> cislane_comp --cmp--> cislane_trim (SystemVerilog) --trim[5:0], swap
```

## Results

RESULTS_TABLE

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with its XSPICE code models and the Icarus Verilog shared library for `d_cosim`, Icarus Verilog, Python 3 with the packages in `requirements.txt`, and `signoff`.
`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.

Two commands set up and run everything:

| Command | What it does |
|---|---|
| `make sim` | Netlists the cells and runs the lane bench at tt, printing its figures |
| `make test` | Netlists the cells, builds the controller and runs the tests |

`make signoff` runs `signoff run` on each configuration in `signoff/`, and `.ci/run` installs the packages, runs `make test`, runs the sign-off and prints `signoff/pending`, the list of what is not met or not built yet.
`make plots` redraws the datasheet curves in `doc/figures/` from the last sign-off run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic each |
| `spice/` | The lane subcircuit with its estimated wire loads |
| `rtl/` | The trim controller |
| `benches/` | ngspice testbenches |
| `cislane/` | Measurement code and bench scripts (Python) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes and figures |
