* DAWVA bench parts

* ADC sampling load, 2 pF across the outputs and 0.1 pF from each to ground
.subckt bench_adc_load OUTP OUTN VSS
XCD OUTP OUTN cap_cmim w=36.5u l=36.5u
XCP OUTP VSS cap_cmim w=8.16u l=8.16u
XCN OUTN VSS cap_cmim w=8.16u l=8.16u
.ends bench_adc_load

* ADC sampling load as two 4 pF capacitors to the common-mode reference
* It has the same differential load and nine times the common-mode load.
.subckt bench_adc_load_common OUTP OUTN VOCM VSS
XCP OUTP VOCM cap_cmim w=51.6u l=51.6u
XCN OUTN VOCM cap_cmim w=51.6u l=51.6u
XGP OUTP VSS cap_cmim w=8.16u l=8.16u
XGN OUTN VSS cap_cmim w=8.16u l=8.16u
.ends bench_adc_load_common

* Reference current, 10 uA from a PMOS mirror on its own supply
* The mirror's output leaves saturation before the pin reaches VREF, so the
* pin has a real compliance and cannot float far above VDD in power-down.
* The 200 fF of the reference line keeps the pin from being a bare gate, on
* which ngspice lost its time step at CLK edges.
.subckt bench_iref IREF VREF
I1 GATE 0 10u
XPD GATE GATE VREF VREF sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPO IREF GATE VREF VREF sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
C1 VREF IREF 200f
.ends bench_iref

* Static control pins through 50 ohm: enabled, out of reset, gain code set
.subckt bench_static_pins ENB RST S0 S1 S2 VSS code=3 supply=1.2
VENB ENB_DRIVE VSS 0
VRST RST_DRIVE VSS 0
VS0 S0_DRIVE VSS {(code == 0) * supply}
VS1 S1_DRIVE VSS {(code == 1) * supply}
VS2 S2_DRIVE VSS {(code == 2) * supply}
RENB ENB_DRIVE ENB 50
RRST RST_DRIVE RST 50
RS0 S0_DRIVE S0 50
RS1 S1_DRIVE S1 50
RS2 S2_DRIVE S2 50
.ends bench_static_pins

* Digital pins of the whole macro through 50 ohm, 20 MHz clock with 1 ns edges
* and 20 fF of pin and wire
.subckt bench_clock CLK VSS supply=1.2 start=0
VCLK CLK_DRIVE VSS pulse(0 {supply} {start} 1n 1n 24n 50n)
RCLK CLK_DRIVE CLK 50
CPIN CLK VSS 20f
.ends bench_clock
