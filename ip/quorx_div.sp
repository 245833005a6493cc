.subckt quorx_div VDD VSS TRIG EN CLK RUN RUNB

* CLOCK PHASES
xphase_n_n phase_n TRIG VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ eight gates over both flops
xphase_n_p phase_n TRIG VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ same, 1.5x for mobility
xphase_p_n phase_p phase_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ eight gates over both flops
xphase_p_p phase_p phase_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ same, 1.5x for mobility
cphase_n phase_n VSS 2f $ estimated wire load
cphase_p phase_p VSS 2f $ estimated wire load

* ENABLE INPUT
* The inverter keeps the 1 kOhm enable line off the sampling switch.
xen_n en_b EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ light load on EN
xen_p en_b EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ light load on EN

* ENABLE SYNCHRONISER
* EN is sampled by a full flop rather than a latch so that the toggle flop only sees
* EN_S change just after a TRIG edge and cannot go metastable into the clock tree.
* A stop that arrives during a low phase therefore lets one more full CLK period out.
xsync_in_n en_b phase_n sync_master VSS sg13_lv_nmos w=0.42u l=0.13u $ equal n and p, passes both levels
xsync_in_p en_b phase_p sync_master VDD sg13_lv_pmos w=0.42u l=0.13u $ equal n and p, passes both levels
xsync_master_n sync_master_b sync_master VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ drives slave pass gate
xsync_master_p sync_master_b sync_master VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ drives slave pass gate
xsync_master_keep_nc sync_master phase_p sync_master_keep_n VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xsync_master_keep_nd sync_master_keep_n sync_master_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xsync_master_keep_pc sync_master phase_n sync_master_keep_p VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
xsync_master_keep_pd sync_master_keep_p sync_master_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
xsync_pass_n sync_master_b phase_p en_s VSS sg13_lv_nmos w=0.42u l=0.13u $ equal n and p, passes both levels
xsync_pass_p sync_master_b phase_n en_s VDD sg13_lv_pmos w=0.42u l=0.13u $ equal n and p, passes both levels
xsync_slave_n en_s_b en_s VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ keeper, NOR and RUN inputs
xsync_slave_p en_s_b en_s VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ keeper, NOR and RUN inputs
xsync_slave_keep_nc en_s phase_n sync_slave_keep_n VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xsync_slave_keep_nd sync_slave_keep_n en_s_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xsync_slave_keep_pc en_s phase_p sync_slave_keep_p VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
xsync_slave_keep_pd sync_slave_keep_p en_s_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
cen_s_b en_s_b VSS 1f $ estimated wire load

* TOGGLE INPUT
xnext_en_n toggle_d en_s_b VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ drives one pass gate
xnext_clk_n toggle_d clk_q VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ drives one pass gate
xnext_en_p next_mid en_s_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ two in series
xnext_clk_p toggle_d clk_q next_mid VDD sg13_lv_pmos w=0.84u l=0.13u $ two in series

* TOGGLE FLOP
xtoggle_in_n toggle_d phase_n toggle_master VSS sg13_lv_nmos w=0.42u l=0.13u $ equal n and p, passes both levels
xtoggle_in_p toggle_d phase_p toggle_master VDD sg13_lv_pmos w=0.42u l=0.13u $ equal n and p, passes both levels
xtoggle_master_n toggle_master_b toggle_master VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ slave gate and RUN input
xtoggle_master_p toggle_master_b toggle_master VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ slave gate and RUN input
xtoggle_master_keep_nc toggle_master phase_p toggle_master_keep_n VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xtoggle_master_keep_nd toggle_master_keep_n toggle_master_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xtoggle_master_keep_pc toggle_master phase_n toggle_master_keep_p VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
xtoggle_master_keep_pd toggle_master_keep_p toggle_master_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
ctoggle_master_b toggle_master_b VSS 1f $ estimated wire load
xtoggle_pass_n toggle_master_b phase_p toggle_slave VSS sg13_lv_nmos w=0.42u l=0.13u $ equal n and p, passes both levels
xtoggle_pass_p toggle_master_b phase_n toggle_slave VDD sg13_lv_pmos w=0.42u l=0.13u $ equal n and p, passes both levels
xtoggle_slave_n clk_q toggle_slave VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ keeper, NOR and predriver
xtoggle_slave_p clk_q toggle_slave VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ keeper, NOR and predriver
xtoggle_slave_keep_nc toggle_slave phase_n toggle_slave_keep_n VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xtoggle_slave_keep_nd toggle_slave_keep_n clk_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xtoggle_slave_keep_pc toggle_slave phase_p toggle_slave_keep_p VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
xtoggle_slave_keep_pd toggle_slave_keep_p clk_q VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
cclk_q clk_q VSS 1f $ estimated wire load

* CLOCK DRIVER
xpredrive_n clk_b clk_q VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ fanout 4 into the driver
xpredrive_p clk_b clk_q VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ fanout 4 into the driver
xdrive_n CLK clk_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 60 fF under 0.5 ns at slow
xdrive_p CLK clk_b VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ matched to nmos for duty
cclk_b clk_b VSS 1f $ estimated wire load

* RUN
* RUN also takes the toggle master, which holds the next CLK level across the TRIG
* edge where EN_S falls as CLK rises, so RUN does not rest on a race at that edge.
xrun_en_n run_mid1 en_b VSS VSS sg13_lv_nmos w=0.84u l=0.13u $ four in series into 30 fF
xrun_sync_n run_mid2 en_s_b run_mid1 VSS sg13_lv_nmos w=0.84u l=0.13u $ four in series into 30 fF
xrun_next_n run_mid3 toggle_master_b run_mid2 VSS sg13_lv_nmos w=0.84u l=0.13u $ four in series into 30 fF
xrun_clk_n RUN clk_b run_mid3 VSS sg13_lv_nmos w=0.84u l=0.13u $ four in series into 30 fF
xrun_en_p RUN en_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ 30 fF, edge not critical
xrun_sync_p RUN en_s_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ 30 fF, edge not critical
xrun_next_p RUN toggle_master_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ 30 fF, edge not critical
xrun_clk_p RUN clk_b VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ 30 fF, edge not critical
xrunb_n RUNB RUN VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ 30 fF, edge not critical
xrunb_p RUNB RUN VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ 30 fF, edge not critical

.ends
