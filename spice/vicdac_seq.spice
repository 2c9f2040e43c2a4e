* ==============================================================================
* vicdac_seq.spice  Wake-up sequencer through d_cosim and Icarus
* ==============================================================================

.subckt vicdac_seq vddd vss clk rst_n en count7 count6 count5 count4 count3
+ count2 count1 count0 pd mute ready

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss)] [d_clk d_rst_n d_en] seq_in
acount [%vd(count7 vss) %vd(count6 vss) %vd(count5 vss) %vd(count4 vss)
+ %vd(count3 vss) %vd(count2 vss) %vd(count1 vss) %vd(count0 vss)]
+ [d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ seq_in

* ------------------------------------------------------------------------------
* Icarus model
* ------------------------------------------------------------------------------

* Both vectors are most significant bit first: {count, en, rst_n, clk} in and
* {ready, mute, pd} out.
aseq [d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_en d_rst_n d_clk] [d_ready d_mute d_pd] seq_logic

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

aout [d_pd d_mute d_ready] [pd_drive mute_drive ready_drive] seq_out

rpd    pd_drive    pd    2k
rmute  mute_drive  mute  2k
rready ready_drive ready 2k

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------

.model seq_in adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p)

* The model delay is close to the clock-to-output time of the gates, which is
* 0.5 ns at the fast corner and 1.1 ns at the slow one.
.model seq_logic d_cosim (simulation="ivlng" delay=500p
+ sim_args=["$ROOT/build/seq/vicdac_seq.vvp"])

.model seq_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p)

.ends vicdac_seq
