DAWVA datasheet
===============

DAWVA is a programmable-gain amplifier macro for the receive channel of a
wearable ultrasound patch, on IHP SG13G2 with sg13_lv devices at 1.2 V. It
takes the LNA's differential echo at a 0.65 V common mode and drives the
ADC's 2 pF differential sampling load at 0, 4, 8 or 12 dB, with at least
5 MHz of bandwidth at 12 dB. Between frames you power it down, and a small
sequencer wakes it up in a fixed number of clock cycles.

The gain comes from an open-loop transconductor whose input devices run in
triode. An auxiliary amplifier on each side holds their drain voltage at
VDSREF through a regulated cascode, and a replica loop sets VDSREF so that
the input devices' transconductance is locked to the conductance of an
rppd resistor, Rref. The gain is then a ratio of rppd resistors and needs no
trim. A continuous-time common-mode feedback loop holds the outputs at VOCM.

Block diagram
-------------

::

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

``dawva_amp`` holds the transconductor, the four auxiliary amplifiers, the
replica loop and the CMFB, and it is the drawn part of the macro. The bias
block, the load string and the synthesised sequencer complete it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - in
     - Echo from the LNA at 0.65 V common mode, DC coupled
   * - OUTP, OUTN
     - out
     - To the ADC at the VOCM common mode, 2 pF across the pair
   * - G1, G0
     - in
     - Gain code, sampled on rising CLK edges
   * - PD
     - in
     - Power-down, active high and asynchronous
   * - CLK
     - in
     - 20 MHz sequencer clock, which may keep running in power-down
   * - READY
     - out
     - High once the output is valid after a wake-up
   * - IREF
     - in
     - 10 uA reference current, sunk by the macro
   * - VOCM
     - in
     - 0.55 V output common-mode reference
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

Setting the gain
----------------

You set the gain with G1 and G0. The sequencer samples both pins on every
rising CLK edge through a two-stage synchroniser and takes a new code only
when two successive samples agree. A code that is seen in one sample only,
such as the one between the edges of G1 and G0 when they change a few
nanoseconds apart, therefore never reaches the load switches. A new code
reaches the switches on the fourth rising CLK edge after the pins change,
so within 200 ns at 20 MHz. The code is decoded to one of three switches
across the load string, and code 3 closes none.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 20

   * - G1 G0
     - Code
     - Switch closed
     - Nominal gain
   * - 0 0
     - 0
     - S0
     - 0 dB
   * - 0 1
     - 1
     - S1
     - 4 dB
   * - 1 0
     - 2
     - S2
     - 8 dB
   * - 1 1
     - 3
     - none
     - 12 dB

The gain is specified at 1 MHz within 0.5 dB of its nominal value at every
code. The gain pins are not sampled in power-down, because CLK is gated off
there. On every wake-up the decoder starts at code 3 and takes the pins'
code within four clock cycles, long before READY rises.

Power-down and wake-up
----------------------

While PD is high, one header switch breaks the analog supply and CLK is
gated off inside the macro. PD resets the sequencer asynchronously, with
EN low, RST high and READY low. Keep PD high while VDD ramps.

No pin feeds the switched-off supply. A transmission gate opens IREF and
the mirror behind it sits at VSS, so IREF's source may stay on at a supply
within 30 mV of VDD. A switch opens the path from INP and INN into the
replica's common-mode sense, so the LNA may hold the inputs at their common
mode.

When PD falls, the sequencer runs through these steps, counted in rising
edges of CLK:

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Step
     - Duration
     - What happens
   * - Synchronise
     - 2 to 3 edges
     - The release of PD passes a two-stage synchroniser. If PD falls while
       CLK is high, the gated clock gives a short first pulse, which the
       first stage is built to take
   * - Wake
     - 56 cycles
     - EN enables the bias, and RST shorts OUTP to OUTN while the loops
       settle
   * - Settle
     - 4 cycles
     - RST releases the short and the output settles to its final value
   * - Ready
     - until PD rises
     - READY is high and the output is valid

At 20 MHz READY rises about 3.1 us after PD falls. The specification limits
the wake-up, from PD falling until the 12 dB output for a 20 mV DC
differential input is within 1% of its final value, to 5 us. A PD pulse at
any time returns the sequencer to its reset state, and the sequence starts
again when PD falls.

Electrical characteristics
--------------------------

``scripts/datasheet.py`` writes the tables below and the figures at the end
from one sign-off run, which each of them names. The specification's rows
are judged at three corners:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - 0 C
     - resistors and capacitors at wcs
   * - ff_hot
     - fast
     - 1.32 V
     - 70 C
     - resistors and capacitors at bcs

The benches load the outputs with the ADC's 2 pF across the pair and 0.1 pF
from each output to ground, feed the inputs through 200 ohm and the digital
pins through 50 ohm with 1 ns edges, and take IREF from a PMOS mirror. Min
and Max are taken over the corners at which the row is judged, and Typ is
the tt figure. A row that the specification sets at one corner only says so
in its condition. A row that sets its own supply and temperature names them
after the corner, so ff_hot at 1.08 V and 0 C is the fast process with bcs
passives at 1.08 V and 0 C. The Source column names what was simulated:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Source
     - Meaning
   * - extracted
     - ``dawva_amp`` is its extracted layout, with capacitance only and its
       parallel fingers merged. The bias block, the load string and the
       sequencer's kit cells are schematic and at transistor level
   * - model
     - The real-number model against the extracted transistors at the same
       corner
   * - RTL, Icarus
     - The sequencer's SystemVerilog in its self-checking Icarus bench
   * - routed sequencer, OpenROAD
     - The sequencer after the kit's stock OpenROAD flow

The noise row is estimated from .noise and is a stretch goal of the
specification, which gates nothing. It is missed, and the pending list gives
the reason. The THD row's stretch goal is printed beside its limit.

A table of its own gives the current that each pin draws or delivers while
PD is high, so that you can size the drivers and the references that stay on
between frames. Their sum is the project's powerdown_pin_current row.

.. include:: datasheet_tables.rst

With wiring resistance extracted, which the specification does not ask for
and the sign-off does not run, the drawn core of commit 65e0ac3 holds the
gain within 0.084 dB of nominal at every code, the output common mode
within 10 mV of VOCM and THD at -46.9 dB or better at tt, ss_cold and
ff_hot, in ``make resistance-extraction``. The README gives the figures of
that run.

Mismatch and crossings
----------------------

The mismatch rows run 30 fixed-seed samples at ss_cold, where the
specification sets its mismatch row, and the second table above gives the
least and greatest figure with its sample. *Design notes*, section Accuracy
under mismatch, breaks the 12 dB gain spread down by device group. On commit
d3dc157 it came mostly from the replica devices' thresholds and the replica
auxiliary amplifiers.

The wake-up bench was run over the same 30 samples at ss_cold on the
schematic of commit 438e0dc, outside CI, where 27 samples settle in 3.018 to
3.036 us. On the drawn core of commit 65e0ac3, 13 samples settle in 3.038
to 3.054 us. Sample 3 stopped with a lost time step at a CLK edge, and the
rest did not run to the end (*Design notes*, section Wake-up under mismatch
lost three samples). The samples not shown are on the pending list.

Each block's shortest bench was run at seven crossings of the
specification's ranges on the extracted core of commit c0deec7, with the
table in *Design notes*, section Crossings. Every row that the
specification sets holds at every crossing. The smallest margins there are
replica auxiliary loop B at 55.5 degrees (ff, 0 C, 1.08 V, code 2), THD at
-52.1 dB (ff, 70 C, 1.08 V) and a bandwidth of 5.40 MHz (ff_hot with wcs
passives). The wake-up, start-up and system benches were not run at the
crossings, and the crossings were not rerun on the redrawn core. The
project's pm_aux_crossing row holds every auxiliary loop at ff, 0 C and
1.08 V over the 30 samples in every sign-off run, as the second table above
shows.

Real-number model
-----------------

``rtl/dawva.sv`` is a SystemVerilog real-number model of the whole macro for
system simulations. It instantiates the sequencer's own RTL, so PD, CLK, G1,
G0 and READY behave as described above, and its analog path carries these
parameters:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Meaning
   * - GAIN_0 to GAIN_3
     - Differential gain of each code at low frequency, in V/V
   * - POLE_HZ_0 to POLE_HZ_3
     - Dominant pole of each code
   * - A3
     - Third-order coefficient, in 1/V², with the output G (x - A3 x³)
       before the pole, where x is INP - INN
   * - NOISE_DENSITY, NOISE_SEED
     - White input-referred noise density in V/rtHz, and the seed of its
       generator
   * - SETTLE_S
     - Settling of the output to 1% after RST falls
   * - STEP_NS
     - Fixed time step of the analog path, 1 ns

The output is VOCM plus and minus half the differential signal. It is held
at VOCM while EN is low or RST is high. The model bench fits every parameter
from transistor simulations of the extracted core at each corner, and writes
them as ``NAME = value`` lines to ``model_parameters.txt`` in its run
folder. Give the corner's values to your instance of ``dawva`` as
parameters, and compile the model together with the sequencer and the kit's
cell models:

::

    iverilog -g2012 your_testbench.sv rtl/dawva.sv rtl/dawva_ctrl.sv \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

At 12 dB and 1 MHz the model's small-signal gain agrees with the
transistors' within 0.25 dB at each corner, which the model_agreement row
checks, and at 5 MHz within 0.5 dB, which the project's own
model_agreement_band_edge row checks. One pole does not carry the
transistors' peaking at the low codes, so at 5 MHz the model lies about 0.4
to 0.5 dB below the transistors at codes 0 and 1. The third-order term is
fitted at 12 dB, so the model's THD at codes 0 to 2 is an extrapolation.
The model carries no supply, common-mode or temperature behaviour of its
own, and its noise is white at the density that .noise gives at 1 MHz,
while the transistors' density rises at low frequency and above a few MHz
(see the noise figure). Drive PD high after time zero in your testbench,
since a PD that starts high with no event leaves READY unknown.

Figures
-------

.. include:: datasheet_figures.rst

.. figure:: figures/dawva_amp_layout.png
   :alt: dawva_amp layout

   The drawn core, 264 by 1003 um. Rendered by ``layout/render.py`` from the
   GDS of commit e15270f.
