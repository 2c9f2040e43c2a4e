* VICDAC sequencer power, awake on the 100 MHz clock
* ==============================================================================
* power_logic.sp  vddd power of the synthesised sequencer after ready
* ==============================================================================

* Run by scripts/power_bench.tcl. The sequencer is the synthesised netlist at
* transistor level on a vddd source of its own, with the clock, reset, count
* and en of the channel benches, and the core's level shifters of pd and mute
* as the load of its outputs, on another vddd source: their static current
* is counted in the core's operating point (power.sp). en rises at 50 ns, ready
* rises about 320 ns later, and the average is taken over the 10 clock
* periods from 0.4 us, when only the synchroniser and the clock gate's latch
* are clocked. The cells cost about 50 ms a time point, and the 100 ps edges
* of the pulse clock (a clipped sine stopped the run before 0.11 us) about 50
* points a period.

.include ../spice/vicdac_seq_gates.spice
.include include/sequencer_inputs.spice
.include include/clock_pulse.spice

.param vdd  = 3.3
.param vddd = 1.2

Vvdd    vdd     0  {vdd}
Vvddd   vddd    0  {vddd}
Vvseq   vseq    0  {vddd}

Ven     en_drive  0  PWL(0 0 50n 0 50.1n {vddd})
Ren     en_drive  en  2k

Xseq    vseq 0 clk rst_n en count7 count6 count5 count4 count3 count2 count1
+       count0 pd mute ready vicdac_seq
Xls_pd    vdd vddd 0 pd   pd_h   pdb_h   vicdac_ls
Xls_mute  vdd vddd 0 mute mute_h muteb_h vicdac_ls
* ready leaves the channel; 10 fF stands for its pin and wire.
Cready  ready  0  10f

.control
save ready vseq vvseq#branch
tran 0.2n 0.5u 0 1n uic
meas tran t_ready_ns when v(ready) = 0.6 rise=1
let p_seq = -v(vseq)*i(vvseq)
meas tran p_logic_w avg p_seq from=0.4u to=0.5u
let t_ready_ns = t_ready_ns*1e9
let p_logic_uw = p_logic_w*1e6
print t_ready_ns p_logic_uw
.endc
.end
