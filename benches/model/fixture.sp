* DAWVA model bench fixture: supplies, reference, core and ADC load

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vocm vocm 0 0.55
xiref iref vref bench_iref

xdut inp inn outp outn vocm iref enb rst s0 s1 s2 vdd 0
+ cgp cgp cgn cgn cga cga cgb cgb vdsref vdsref vbt vbt dawva_core
xadc outp outn 0 bench_adc_load
