# DAWVA

DAWVA is a programmable-gain amplifier macro for the receive channel of a
wearable ultrasound patch, built on IHP SG13G2 with sg13_lv devices at 1.2 V.
It takes the LNA's differential echo at a 0.65 V common mode and drives the
ADC's 2 pF differential sampling load at 0, 4, 8 or 12 dB, set by two pins.
It powers down between frames and wakes up under a small sequencer.

The gain comes from an open-loop transconductor whose input devices run in
triode. An auxiliary amplifier on each side holds the input devices' drain
voltage at VDSREF through a regulated cascode. A replica loop moves VDSREF
until two replica devices, whose gates differ by IREF times Rref, draw
currents that differ by IREF. Each input device is 16 replica devices, so
it has a transconductance of 16/Rref, and the gain is set by a ratio of
rppd resistors.

## Block diagram

```
        IREF 10uA   VOCM 0.55V                       PD  CLK  G1 G0
            |          |                               |   |    |
            v          |                          +----v---v----v----+
   +------------------+|                          | dawva_ctrl       |--> READY
   | dawva_bias       ||<------- EN, RST ---------| sequencer, gain  |
   +------------------+|                          | decoder, clock   |
            |          |                          | gate             |
   +--------v----------v-------------------+      +------------------+
   | dawva_replica: 1+1 triode units, Rref, |--- VDSREF ---+         |
   | OTA, level shift, dawva_aux_replica x2 |-- I_track -+ |         | S0 S1 S2
   +----------------------------------------+            | |         |
  INP -->+-------------------------+  dawva_aux P, N <----|-+         |
  INN -->| dawva_gm: triode pair,  |<-- load bias <------+           |
         | regulated cascodes,     |--- OUTP/OUTN --+----------------v--+--> OUTP
         | PMOS loads              |<-- dawva_cmfb --| dawva_load: rppd  |    OUTN
         +-------------------------+   senses tap M  | taps, switches    |
                                                     +-------------------+
```

The core, `dawva_core`, holds every analog block. Inside it, `dawva_amp`
holds the transconductor, the four auxiliary amplifiers, the replica loop and
the CMFB, and it is the drawn and extracted part of the macro. The bias
block and the load string around it stay schematic. `dawva` adds the
synthesised sequencer. Each block is a hand-written SPICE subcircuit under
`circuits/`, and the sequencer is `rtl/dawva_ctrl.sv`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | Echo from the LNA at 0.65 V common mode, DC coupled |
| OUTP, OUTN | out | To the ADC at 0.55 V common mode, 2 pF across the pair |
| G1, G0 | in | Gain code 0 to 3 for 0, 4, 8 and 12 dB, sampled on CLK |
| PD | in | Power-down, active high and asynchronous. Keep it high while VDD ramps |
| CLK | in | 20 MHz sequencer clock, which may keep running in power-down |
| READY | out | High once the output is valid after a wake-up |
| IREF | in | 10 uA reference current, sunk by the macro. Open in power-down |
| VOCM | in | 0.55 V output common-mode reference |
| VDD, VSS | supply | 1.08 V to 1.32 V |

## Operation

While PD is high, one header switch breaks the analog supply and CLK is gated
off inside the macro. No pin then feeds the switched-off rail. A
transmission gate opens IREF and the mirror behind it sits at VSS, and a
switch on the analog supply opens the path from INP and INN into the
replica's common-mode sense. IREF's source may stay on, at a supply within
30 mV of VDD. When PD falls, the sequencer synchronises the release,
enables the bias and shorts OUTP to OUTN for 56 clock cycles. It
then releases the short, waits 4 more cycles and asserts READY. A new gain
code is taken only after two successive samples of both pins agree.

## Real-number model

`rtl/dawva.sv` is a SystemVerilog real-number model of the whole macro for
system simulation. It has the macro's pins, with INP, INN, VOCM, OUTP and
OUTN as reals, and it instantiates the sequencer `rtl/dawva_ctrl.sv`, so the
wake-up and the gain code behave as in silicon. The analog path steps on a
fixed 1 ns grid, so it runs in Icarus. With x = INP - INN it computes

    out = w(t) * H(s) * G[code] * (x - a3 * x^3),    H(s) = 1 / (1 + s / (2 pi f_p[code]))

where x carries a seeded white input noise of the transistors' density at
1 MHz, and OUTP and OUTN sit at VOCM plus and minus out/2. The recovery w is
zero while the macro is asleep or in reset, and after RST falls it rises as
a first-order step that reaches 1% of final at the core's own settling time.
The wake-up delay is then the sequencer's count plus that settling.

| Parameter | Meaning | Taken from |
|---|---|---|
| GAIN_0 to GAIN_3 | Differential gain of each code | AC sweep of each code, gain at 10 kHz |
| POLE_HZ_0 to POLE_HZ_3 | Dominant pole of each code | The same sweep, 3.01 dB below the 10 kHz gain |
| A3 | Third-order coefficient of the input | Third harmonic of a 1 MHz tone at 12 dB and 0.6 Vpp out, referred back through the pole |
| NOISE_DENSITY | Input-referred white noise | .noise at 1 MHz and 12 dB |
| SETTLE_S | Settling to 1% after reset is released | A transient of the core at 12 dB with 20 mV in, RST released by the bench |

The command bench `model` (`model/bench.py`) runs these decks from
`benches/model/` on the corner's extracted core, then runs the model in
Icarus with the fitted parameters. For each code it compares the model's
small-signal gain at 1 MHz and at 5 MHz, with the model's noise off, against
the transistors' AC sweep. `model.gain_error_db` is the difference at 12 dB
and 1 MHz, which the specification holds within 0.25 dB. The model's
figures come from its own gain and pole, never from the transistors' 1 MHz
figure. At 1 MHz the 12 dB pole moves the gain by only about 0.1 dB, so the
project's own row holds the 12 dB difference at 5 MHz within 0.5 dB as
well, where a pole twice too high reads 0.9 to 1.7 dB off.

The model has limits that you should know. One pole fitted at 3 dB does not
carry the transistors' peaking at the low codes, so at 5 MHz the model lies
about 0.4 to 0.5 dB below the transistors at codes 0 and 1. The noise is
white at the 1 MHz density, while the transistors' input density rises to
about 86 nV/rtHz at 5 MHz, so the model's output noise is about 12% low
over 1 to 5 MHz. The third-order term is fitted at 12 dB and applied to the
input at every code, so the THD that the model gives at codes 0 to 2 is an
extrapolation. Drive PD high after time zero in your testbench, since the
sequencer's reset is asynchronous and takes the edge, and a PD that starts
high with no event leaves READY unknown. The model's default parameters are
the fit at tt.

## Sequencer flow

`scripts/run_flow.sh` takes `rtl/dawva_ctrl.sv` through the stock OpenROAD
flow on sg13g2_stdcell with the configuration in `flow/dawva_ctrl/`. The
flow repairs and times the design at two Liberty corners, slow
(sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C),
with a 50 ns clock and a 5% derate on every cell and net (0.95 early, 1.05
late). The command bench `flow` prints the routing violations and the worst
setup and hold slack over both corners.

## Layout

`layout/dawva_amp.py` draws `dawva_amp` from the kit's PCells with
klayout.db. It reads the cell's nets and device sizes from
`circuits/dawva_amp.sp`, so the layout follows the schematic, and `make
layout` writes `build/layout/dawva_amp.gds`. The GDS is built, never
committed.

| Feature | How it is drawn |
|---|---|
| Input array | The 32 input units and the two replica units in one common-centroid array of 4 by 10, with replica A and B side by side at its centre, and 38 dummies with every terminal on VSS in a ring around it and in the centre slots |
| Matched pairs | The PMOS loads and their cascodes in 32 units of 20 um each, the comparison mirror and its cascodes, and each auxiliary amplifier's input pair and sinks, interdigitated |
| Tracking diode | XDL and its cascode XDLC are one more 20 um unit in the middle of the load rows, on the loads' own VDDA track, so that the loads and their diode see the same supply and the same source lead |
| Kelvin sense | DP and DN are sensed at the drain bar of the unit nearest the array's centre, and DA and DB at the replica units, each by its own wire to the auxiliary amplifiers' inputs. The replica gates GA and GB are sensed at the end heads of Rref, and the currents of XIBC and XITC enter by a Metal1 stub beside each head. No sense wire carries current |
| Rref | The 16 segments lie in one row, joined head to head on Metal1, so no via stack sits in the string |
| Rows | Each row holds one device type, with a substrate or well tie along both sides, so every N+ area lies within 20 um of a tie. Each PMOS row has one NWell |
| Signal wiring | Metal1 and Metal2 inside a device, a Metal3 riser from each terminal, one Metal4 track for each net in the channel above the row, and one Metal5 trunk for each net that spans rows, laid over its own devices |
| Supplies | VSS and VDDA get 1.6 um tracks in every channel, Metal5 straps 3 um wide every 40 um (VDDA 10 um right of VSS), a 4.8 um TopMetal2 band over each strap, tied to it every 30 um, and TopMetal1 rails below the rows, which carry their pins |
| Branch nets | DP, DN, OUTP, OUTN and the load cascode sources, which carry the main branch current, get 1.6 um tracks and trunks with via arrays. Every source on these nets and on the supplies has two by two Via1 and Via2, and every riser of these nets lands on its track with three Via3 |
| Capacitors | The four compensation capacitors sit beside their amplifiers and the two common-mode capacitors beside the loads, all between the supply straps. Cint, 70 um square, sits above every row |
| Loop ports | Each loop's two ports, such as CGP and CGP_LOOP, are separate nets on neighbouring trunks, labelled 1.4 um apart at one height. `dawva_core` joins them by an ideal tie, so all of each loop's wire but those 1.4 um is in the extraction. The replica loop opens at its follower's output, before VDSREF reaches the four auxiliary amplifiers |
| Area | 0.265 mm², 264 by 1003 um |

![dawva_amp layout](doc/figures/dawva_amp_layout.png)

The picture is made by `layout/render.py` from the GDS of commit e15270f,
whose results follow.

`make extract` extracts the GDS with signoff's Magic flow and then merges
each group of parallel fingers into one device with
`scripts/merge_fingers.py`. The merged netlist keeps every capacitor. On the
first floorplan it ran the wakeup bench at tt in 8.7 minutes, against 14.4 on
Magic's netlist and 7.5 on the schematic. Both configurations
simulate it through the cell's `extracted` key. `signoff/dawva_amp.toml`
checks the drawn core on its own with DRC, LVS, extraction, the bandwidth
at 12 dB on the extracted cell, and the project's rule bench. That bench,
`layout/rules.py`, measures LU.b and the wide-metal spacing rules on the
GDS and checks that its labels are the netlist's ports.

## Results

Every figure in the first table comes from one run of `.ci/run` on a clean
clone of commit e15270f, with an empty HOME, which ended SIGNOFF PASS for
both configurations. In every row `dawva_amp` is the extracted layout
(capacitance only, with its parallel fingers merged), while the bias block,
the load string and the sequencer's kit cells are schematic. signoff's own
table calls these rows schematic, because the configuration is of kind
models. The model rows compare the real-number model with that extracted
core. The Run column names the testbench, and the Corner column names the
worst corner of the three (tt, ss_cold and ff_hot) unless the specification
or the row sets one. The rows from output_common_mode on are the project's
own.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| function_typical | within 0.5 dB | -0.09 dB | tt | system |
| function | within 0.5 dB | -0.09 dB | ff_hot | system |
| gain_error | within 0.5 dB | -0.09 dB | ff_hot, code 0 | ac |
| gain_error_mismatch | within 0.8 dB | -0.28 dB | ss_cold, sample 29 | ac, 30 samples |
| bandwidth | at least 5 MHz | 5.34 MHz | ss_cold, code 3 | ac |
| thd | at most -46 dB | -54.7 dB | ff_hot | thd |
| pm_aux | at least 55 deg | 61.8 deg | ff_hot, code 0, main loop N | loop_aux |
| pm_replica | at least 55 deg | 79.8 deg | ss_cold, code 3 | loop_replica |
| pm_cmfb | at least 55 deg | 64.9 deg | ss_cold, code 2 | loop_cmfb |
| wakeup | at most 5 us | 3.04 us | ss_cold | wakeup |
| startup | at most 5 us | 3.04 us | ss_cold | startup |
| powerdown_current | at most 1 uA | 0.60 uA | ff_hot | powerdown |
| active_power | at most 1.4 mW | 1.18 mW | tt | thd |
| noise_stretch | at most 20 nV/rtHz | 76.9 nV/rtHz, missed | ss_cold | noise |
| model_agreement | within 0.25 dB | -0.028 dB | ff_hot | model |
| logic_checks, logic_failures, logic_reset | at least 3 checks, no failure, no unknown output | 100 checks, 0, 0 | | logic |
| flow_violations, flow_setup, flow_hold | no violation, no negative slack | 0, 8.63 ns, 0.103 ns | slow and fast Liberty | flow |
| output_common_mode | within 20 mV of VOCM | -5.4 mV | ff_hot, code 3 | ac |
| output_common_mode_mismatch | within 30 mV of VOCM | +28.9 mV | ss_cold, sample 1 | ac, 30 samples |
| thd_mismatch | at most -46 dB | -61.2 dB | ss_cold, sample 1 | thd, 30 samples |
| thd_every_code | at most -46 dB | -47.1 dB | ss_cold, code 0 | thd, codes 0 to 3 |
| thd_swing, thd_swing_mismatch | 0.6 Vpp within 1% | 0.598 Vpp at least | every corner, code and sample | thd |
| pm_aux_crossing | at least 55 deg | 65.5 deg | ff, 0 C, 1.08 V, code 0, sample 20, main loop N | loop_aux, 30 samples |
| model_agreement_band_edge | within 0.5 dB | -0.143 dB | ff_hot | model |
| powerdown_pin_current | at most 1 uA | 0.71 uA | ff_hot, worst of three reference supplies | powerdown |

The faults check caught all four planted faults of this configuration: the
4 dB switch on the 8 dB taps and the copied 12 dB segment (both by
gain_error), the model's doubled poles (by model_agreement_band_edge) and
READY driven from the reset bit (by logic_failures). The fifth planted
fault, a missing via at replica A's gate, belongs to
`signoff/dawva_amp.toml`, which checks the drawn core with DRC, LVS, the
rule bench and the bandwidth on the extracted cell.

That run took 29.7 minutes on 8 cores and 185 CPU minutes (user plus
system time from /usr/bin/time). The clean-clone runs of commits b949480 and
12fc383, before the power-down switches and the rows thd_every_code and
powerdown_pin_current, took 28.6 and 29.7 minutes and 171 and 186 CPU
minutes. All miss the budget of 25 minutes and 120 CPU minutes. The nine
runs of the system, wakeup and startup testbenches, which carry the
sequencer at transistor level, take 11 to 20 minutes each and about 125 CPU
minutes together. The design notes give the analysis, and `signoff/pending`
holds the item.

In power-down the macro draws 0.71 uA from all its pins together at
ff_hot, 0.60 uA of it into VDD, with the reference's supply at VDD or
30 mV either side. THD at 0.6 Vpp is worst at code 0, -47.1 dB at
ss_cold.

Over the 30 mismatch samples at ss_cold the 12 dB gain error spreads from
-0.28 to +0.21 dB. Every code lies within 0.1 dB of its nominal gain at
the three corners. In the crossing row, replica aux loop B reads at least
67.7 degrees in every sample.

The output common mode lies within 6 mV of VOCM at every code and corner,
but its worst mismatch sample, +28.9 mV, now lies close to the 30 mV of its
row (see the design notes). The thd bench sizes its tone so that the output is 0.6 Vpp in every
run. The noise figure is a stretch goal and gates nothing. The model lies
0.008 to 0.028 dB below the transistors at 12 dB and 1 MHz, and 0.012 to
0.143 dB below at 5 MHz. `signoff/pending` lists every open item with its
reason.

### With wiring resistance

Sign-off extracts capacitance only, as the specification asks. `make
resistance-extraction` runs the ac, thd and wiring benches on the same GDS
with its wiring resistance extracted, outside CI. The table below comes from
its run with `J=2` on commit 65e0ac3, whose GDS is the one signed off above.
It shared the machine with `make wakeup-mismatch` and took 14 minutes. Its wire resistors are Magic's typical values at every corner, and
it solves with KLU, which the sign-off does not use.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain error, worst of codes 0 to 3 | within 0.5 dB | -0.066 dB, code 0 | -0.048 dB, code 3 | -0.084 dB, code 0 |
| Output common mode less VOCM, worst of codes 0 to 3 | within 20 mV | -3.1 mV | +2.7 mV | -9.9 mV |
| THD at 0.6 Vpp and 12 dB | at most -46 dB | -62.4 dB | -63.4 dB | -46.9 dB |
| A side's differential source resistance | about 2 ohm | 0.95 ohm | 0.95 ohm | 0.95 ohm |
| Replica device's own source lead, and its ratio to a side's | 16 times | 16.7 ohm, 17.5 | 16.7 ohm, 17.5 | 16.6 ohm, 17.5 |
| Units' mean drain less their sense point, main and replica | | 0.06 and 0.25 mV | 0.05 and 0.21 mV | 0.07 and 0.30 mV |

Before the redraw a resistance extraction of the core read -0.78 dB of gain
error and an output common mode 33 mV low at tt, and THD of -40.2 dB at
ff_hot. The design
notes tell what each change gained.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics,
the power-down current of each pin, the mismatch results and the main
curves from the same clean-clone run of commit e15270f. `scripts/datasheet.py`
writes its tables and plots with `make datasheet`, and the THD curve of the
model comes from `make records` on the same commit.

## Setting up

You need ngspice 45, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, Magic and Netgen, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, pytest and the klayout
module, and `signoff`, the project's sign-off command. `make datasheet`
also needs matplotlib, which CI does not install. `signoff` is a required tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list.

Run the main job, the system testbench at typical:

    make

Run the tests and the whole sign-off:

    make test

`make test` draws and extracts the core first, then runs
`signoff/dawva_amp.toml` and `signoff/dawva.toml`. `make layout` and `make
extract` run those steps alone, and `make logic` runs the Icarus benches on
their own: the sequencer's self-checking bench, the model's self-checking
bench and the reset test. The list of
what is still open is `signoff/pending`, which `make test` prints before the
sign-off starts.

Six studies run outside CI:

| Target | What it runs | Time |
|---|---|---|
| `make mismatch-breakdown` | The 30 seeds of the 12 dB mismatch row on the schematic, with mismatch on in one device group at a time, and each group's mean and sigma | about 2.5 minutes on 8 cores |
| `make wakeup-mismatch` | The wakeup bench over the 30 mismatch samples at ss_cold | about 12 minutes a sample on one core |
| `make records` | The model bench at tt, then the model's long records in Icarus: THD against output amplitude at each code, a long spectrum with noise at 12 dB, and gain changes between frames | under a minute on one core |
| `make crossings` | Each block's shortest bench (ac, loop_aux, loop_replica, loop_cmfb, thd and powerdown) at seven crossings of the specification's ranges | about 7 minutes on 4 cores |
| `make resistance-extraction` | The ac, thd and wiring benches of `studies/dawva_resistance.toml` on the GDS with its wiring resistance extracted, at tt, ss_cold and ff_hot, then a summary against the gain, output common-mode and THD rows | about 6.5 minutes on 4 cores |
| `signoff sim studies/dawva_studies.toml ...` | The `gain_parts` bench, which splits the gain at 1 MHz into its factors on the schematic, and mismatch runs of the loop benches at ss_cold | a few minutes a bench |

`J=N` sets the number of cores for the make targets. The configuration
`studies/dawva_studies.toml` holds the crossing corners, the `gain_parts`
bench and the loop rows under mismatch, and includes the sign-off
configuration:

    signoff sim studies/dawva_studies.toml gain_parts --schematic --corner ss_cold
    signoff sim studies/dawva_studies.toml loop_aux loop_replica loop_cmfb --corner ss_cold --samples 30
