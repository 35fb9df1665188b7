* outputs loaded with the input capacitance of the kit flip-flops of output_loads.spice (D 1.678 fF, CLK
* 1.794 fF each, from the kit's typical Liberty file of the cell library), in the co-simulated decks.
* There the flip-flops would load only the kit buffers behind the d_cosim output bridge, whose VDDD
* current these decks do not read, and they cost about half of each run's time.
cloaddout0 dout0 0 1.678f
cloaddout1 dout1 0 1.678f
cloaddout2 dout2 0 1.678f
cloaddout3 dout3 0 1.678f
cloaddout4 dout4 0 1.678f
cloaddout5 dout5 0 1.678f
cloaddout6 dout6 0 1.678f
cloaddout7 dout7 0 1.678f
cloaddout8 dout8 0 1.678f
cloaddout9 dout9 0 1.678f
cloadeoc eoc 0 1.678f
cloadwin win 0 1.678f
cloadovr ovr 0 1.678f
cloadnarrow narrow 0 1.678f
cloadcmp_out cmp_out 0 1.678f
cloadclk clk 0 26.910f
