# Comparator: swapped preamplifier, StrongARM and SR latch

## 1 Design

cislane_comp places four sg13_lv NMOS swap switches (6u/0.13u) at the held nodes, a straight pair and a crossed pair, both off in mission mode.
Their gates are driven from VCCA through sg13_hv level shifters, so each switch measures about 110 ohm into the 150 to 170 fF of the preamplifier input, a time constant of 12 to 16 ps (.ac of the cell at tt and slow_cold, 0.50 and 0.60 V).
A continuous PMOS-input preamplifier on VCCA follows, biased from icomp of cislane_bias, whose tail is switched on in test mode only (doc/notes/trim-ff-sample-6.md).
Its pair is 48u/0.21u (10 um2 each) on an sg13_hv tail of 400 uA, with lv PMOS cascodes, 5 kohm rppd loads and NMOS sinks.
A replica branch (one side's current into one load and one sink) sets the sink gates, so the output common mode equals the gate voltage of an NMOS diode, which follows the threshold of the latch input pair.
An NMOS StrongARM latch on VDD, an SR latch and a register that takes the decision on the falling clkc edge follow.

The preamplifier's figures from .ac of the cell (schematic, nominal models, held nodes driven) are given in the following table.

| Figure | tt, 0.50 V | tt, 0.60 V | slow_cold, 0.50 V | slow_cold, 0.60 V |
|---|---|---|---|---|
| Differential gain | 8.24 | 8.81 | 8.73 | 9.01 |
| Time constant | 164 ps | 169 ps | 158 ps | 161 ps |
| Input capacitance per side | 168 fF | 166 fF | 147 fF | 146 fF |
| Swap switch time constant | 12 ps | 14 ps | 12 ps | 16 ps |

With a differential current injected at the latch inputs and the held nodes floating on 434 fF, the reverse gain at tt is -44.5 dB to the held nodes and -43.8 dB to the pair gates at 1 GHz, and at most -36.6 dB to the pair gates up to 20 GHz.

## 2 Timing

Track is clk high and the sample is taken on the falling clk edge.
In test mode clkgen delays both edges of the inverted clock by two rppd and gate-capacitor RC stages, so clkc is high from a fixed delay after the sampling edge until the same delay after the next rising clk edge.
The latch decides while clkc is high, the SR latch holds the decision through the reset, and a register passes it to cmp on the falling clkc edge.
cmp therefore changes about 2.1 ns after the sampling edge and holds for one clock period, and the controller must sample it on the second rising clk edge after the sampling edge (3 ns after it), one cycle later than the first cell.
In mission mode clkc stays low and cmp holds its last value.
The timing from a four-cycle transient of the comparator bench's circuit (schematic, nominal models) is given in the following table, all times from the sampling edge.

| Corner | clkc rises | clkc falls | cmp changes | cmp holds until |
|---|---|---|---|---|
| tt | 0.87 ns | 1.94 ns | 2.13 ns | 4.17 ns |
| ss, 27 C, 1.2 V | 1.00 ns | 2.09 ns | 2.33 ns | 4.38 ns |
| ff, 27 C, 1.2 V | 0.77 ns | 1.82 ns | 1.98 ns | 4.00 ns |
| slow_cold (ss, -20 C, 1.14 V) | 1.10 ns | 2.17 ns | not in time, a 2 mV decision takes 1.08 ns | |

## 3 Power-up

With VCCA up and VDD still at 0 V the level shifters' inputs are all low.
An sg13_hv detector (vdd_low) then turns on sg13_hv pull-downs on one side of each level-shifter latch and on the swap gates and the preamplifier enable, so all of them stay low until VDD reaches about 0.8 V.
The swap switches (XMSWSP, XMSWSN, XMSWCP and XMSWCN) see VCCA (up to 1.89 V) from gate to bulk only while they are on and their channels inverted, the same exception as the sampling switch, and the datasheet lists them with it.
No other sg13_lv device of the cell sits across VCCA, and the startup bench's device check read at most 1.20 V on any lv device of the lane in both ramp orders at tt (run comp.startup, schematic).

## 4 Bench figures

benches/comp.sp holds the comparator's inputs with the lane's own sampler and clock generator on 400 fF of cap_cmim, 20 fF of ADC load and 14 fF of wire per side, fed from 50 ohm, and biases it from cislane_bias.
Each run starts in hold, tracks for 1 ns and samples once, and the search bisects the source difference over a 4 mV bracket centred by the preamplifier output of a first run, so 8 halvings leave 16 uV.
The figures are defined in the following table.

| Figure | Definition |
|---|---|
| offset_mv | Held differential voltage (holdp less holdn at the clkc edge) at the trip point, swap straight, 0.55 V held common mode |
| offset_crossed_mv | The same with the swap crossed, in the same held-node frame, so it is near minus offset_mv |
| kick_mv | Magnitude of the mean of the straight and crossed changes of the held differential voltage from the clkc edge to the decision, or to the next rising clk edge if that comes first, each in the last run of its search. This is the part of the kick that does not reverse with the swap |
| decision_ns | Longest time from the clkc edge to a latch difference of half of VDD, for the trip point plus and minus 0.15 mV at 0.50 and 0.60 V held common mode |

## 5 What failed on the way

The first cell was a double-tail latch behind 1u/2u transmission gates, with 4.04 mV offset sigma at tt and no decision for 4 of 10 seeds at ss, because the gates (3 to 12 kohm at the held common mode) and the input pair's charge turned each clock into offset.
A preamplifier with plain resistor loads could not give a gain of 8 at an output common mode of 0.7 V, and sinks at a fixed share of the current let the output common mode drift from 0.43 to 0.86 V, which put the cascode in triode (doc/notes/comparator-preamplifier-headroom.md).
A single 0.8 ns RC delay did not settle within the 1 ns half period (doc/notes/comparator-clock-delay.md), and the first kick figure read the held nodes after the next track edge (doc/notes/comparator-kick-window.md).
The offset sigma of the finished cell is over its 1.4 mV budget (doc/notes/comparator-offset-budget.md), and the preamplifier's input-referred noise is over its target (doc/notes/comparator-preamplifier-noise.md).
At ss, 27 C and 1.2 V the decision for 0.15 mV took 0.50 to 0.56 ns in seven of nine samples, 0.79 ns in sample 3 and had no figure in sample 8 (doc/notes/comparator-bench-operating-point.md), with clkc 1.01 ns after the sampling edge (run comp.comp_slow_cold).
At ss, -20 C and 1.14 V the latch input common mode falls to about 0.50 V and decisions near the trip point take up to 1 ns, so some searches at slow_cold end on an undecided run.
With the preamplifier's bias switched with the tail, the first decision of every search was taken while the sink gates still settled, which left one sample 2.3 mV off after trim at ff (doc/notes/trim-ff-sample-6.md).
