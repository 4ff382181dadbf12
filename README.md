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

The core, `dawva_core`, holds every analog block. `dawva` adds the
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
| IREF | in | 10 uA reference current, sunk by the macro |
| VOCM | in | 0.55 V output common-mode reference |
| VDD, VSS | supply | 1.08 V to 1.32 V |

## Operation

While PD is high, one header switch breaks the analog supply and CLK is gated
off inside the macro. When PD falls, the sequencer synchronises the release,
enables the bias and shorts OUTP to OUTN for 56 clock cycles. It
then releases the short, waits 4 more cycles and asserts READY. A new gain
code is taken only after two successive samples of both pins agree.

## Results

Every figure below comes from the sign-off run that `make test` starts,
on the schematic with junction areas and estimated wire loads. No layout is
drawn yet. The Run column names the testbench, and the Corner column names
the worst corner of the three (tt, ss_cold and ff_hot) unless the
specification sets one.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| function_typical | within 0.5 dB | -0.12 dB | tt | system |
| function | within 0.5 dB | -0.40 dB | ss_cold | system |
| gain_error | within 0.5 dB | -0.38 dB | ss_cold, code 3 | ac |
| gain_error_mismatch | within 0.8 dB | -3.87 dB, missed | ss_cold, sample 12 | ac, 30 samples |
| bandwidth | at least 5 MHz | 5.63 MHz | ss_cold, code 3 | ac |
| thd | at most -46 dB | -53.9 dB | ff_hot | thd |
| pm_aux | at least 55 deg | 60.4 deg | ff_hot, code 3 | loop_aux |
| pm_replica | at least 55 deg | 91.6 deg | ss_cold, code 3 | loop_replica |
| pm_cmfb | at least 55 deg | 62.7 deg | ff_hot, code 3 | loop_cmfb |
| wakeup | at most 5 us | 3.00 us | ss_cold | wakeup |
| startup | at most 5 us | 3.00 us | ss_cold | startup |
| powerdown_current | at most 1 uA | 0.46 uA | ff_hot | powerdown |
| active_power | at most 1.4 mW | 1.18 mW | tt | thd |
| noise_stretch | at most 20 nV/rtHz | 232 nV/rtHz, missed | ss_cold | noise |
| model_agreement | within 0.25 dB | not built | | |

The mismatch row is missed by far. The offsets of the replica's auxiliary
amplifiers enter the replica's current difference about 39 times, and the
next step is offset cancellation or a new replica arrangement. The noise
figure is a stretch goal and gates nothing, and the main auxiliary
amplifiers give most of it. The output common mode, which the ac bench
prints, sits 9 mV above VOCM at tt, 50 mV above it at ss_cold and 21 mV
below it at ff_hot, because the CMFB's loop gain at 1 kHz, which loop_cmfb
prints, is below 30 dB. The sequencer's Icarus benches and its OpenROAD
flow pass with no failed check, no flow violation and positive setup and
hold slack. `signoff/pending` lists every open item with its reason.

## Setting up

You need ngspice 45, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's
sign-off command. `signoff` is a required tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list.

Run the main job, the system testbench at typical:

    make

Run the tests and the whole sign-off:

    make test

`make logic` runs the sequencer's Icarus benches on their own. The list of
what is still open is `signoff/pending`, which `make test` prints before the
sign-off starts.
