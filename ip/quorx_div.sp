.subckt quorx_div VDD VSS TRIG EN CLK RUN RUNB

* CLOCK PHASES
xphase_n_n phase_n TRIG VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ both flops, count clock and decode latch
xphase_n_p phase_n TRIG VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ same, 1.5x for mobility
xphase_p_n phase_p phase_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ both flops and decode latch
xphase_p_p phase_p phase_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ same, 1.5x for mobility
cphase_n phase_n VSS 2f $ estimated wire load
cphase_p phase_p VSS 2f $ estimated wire load

* ENABLE INPUT
* The inverter keeps the 1 kOhm enable line off the sampling switch.
xen_n en_b EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ light load on EN
xen_p en_b EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ light load on EN

* START DELAY
* CLK is held for the first sixteen core periods after RUN, while the converter corrects the bank
* current from its parked bias. A four-bit counter counts fifteen rising TRIG edges from zero,
* cleared while RUN is low, and the synchroniser after it is the sixteenth.
* Bits 0 and 1 count on TRIG and bits 2 and 3 ripple from bit 1. A short first TRIG pulse can leave
* bit 0 unresolved, and bit 1 only samples it a core period later, so the first pulse advances the
* count by one at most. Rippling from bit 0, bit 1 would be clocked by an unresolved bit 0 at once.
* Once the count is reached, the clock of bits 0 and 1 stops with the masters open and the slaves
* kept, and the ripple bits rest with their clocks high.
xcount_clk_n1 count_clk phase_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR of phase_n and the count, four pass gates
xcount_clk_n2 count_clk counted VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ parallel device
xcount_clk_p1 count_clk_mid phase_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ series device, twice the nmos
xcount_clk_p2 count_clk counted count_clk_mid VDD sg13_lv_pmos w=0.6u l=0.13u $ series device
xcount_clk_in count_clk_b count_clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ complement, four pass gates
xcount_clk_ip count_clk_b count_clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ complement
xcount0 VDD VSS count_clk_b count_clk RUN count0_b count0 count0_b quorx_div_count_sync
xcount1 VDD VSS count_clk_b count_clk RUN count1_next count1 count1_b quorx_div_count_sync
xcount2 VDD VSS count1 count1_b RUN RUNB count2 count2_b quorx_div_count_ripple
xcount3 VDD VSS count2 count2_b RUN RUNB count3 count3_b quorx_div_count_ripple

* BIT 1 TOGGLE
xtoggle1_n count1_b count0 count1_next VSS sg13_lv_nmos w=0.3u l=0.13u $ equal n and p, passes both levels
xtoggle1_p count1_b count0_b count1_next VDD sg13_lv_pmos w=0.3u l=0.13u $ equal n and p, passes both levels
xhold1_n count1 count0_b count1_next VSS sg13_lv_nmos w=0.3u l=0.13u $ equal n and p, passes both levels
xhold1_p count1 count0 count1_next VDD sg13_lv_pmos w=0.3u l=0.13u $ equal n and p, passes both levels

* COUNT DECODE
* The decode is taken into a latch that is open while TRIG is low, so it never passes the glitches
* of the carries just after a rising edge, and the count is seen half a period after it is reached.
xdecode_n0 decode_b count0 decode_mid0 VSS sg13_lv_nmos w=0.3u l=0.13u $ NAND of the four bits, four in series
xdecode_n1 decode_mid0 count1 decode_mid1 VSS sg13_lv_nmos w=0.3u l=0.13u $ four in series
xdecode_n2 decode_mid1 count2 decode_mid2 VSS sg13_lv_nmos w=0.3u l=0.13u $ four in series
xdecode_n3 decode_mid2 count3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ four in series
xdecode_p0 decode_b count0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, slow node
xdecode_p1 decode_b count1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, slow node
xdecode_p2 decode_b count2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, slow node
xdecode_p3 decode_b count3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, slow node
xlatch_n decode_b phase_n counted_b VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, refreshed every low phase
xlatch_p decode_b phase_p counted_b VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, refreshed every low phase
xcounted_n counted counted_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ clock NOR and start request
xcounted_p counted counted_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ clock NOR and start request

* START REQUEST
* The synchroniser samples EN only once the delay has passed.
xreq_en_n req_mid EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ NAND of EN and the count, light load on EN
xreq_count_n req_b counted req_mid VSS sg13_lv_nmos w=0.42u l=0.13u $ series device
xreq_en_p req_b EN VDD VDD sg13_lv_pmos w=0.42u l=0.13u $ parallel device
xreq_count_p req_b counted VDD VDD sg13_lv_pmos w=0.42u l=0.13u $ parallel device

* LONG-STOP CLEAR
* HOLD follows EN up within a few ns and down through a long NMOS in about 0.4 us, so CLR is
* asserted only once EN has been low far longer than a stop takes (at most 1.5 CLK periods). By
* then the flops are cleared already and the core is still, so CLR never races a TRIG edge. At
* power-up with EN low, HOLD starts at ground and CLR holds the flops cleared from the start.
xhold_p hold en_b VDD VDD sg13_lv_pmos w=1u l=0.13u    $ recharges the hold node in a few ns
xhold_n hold en_b VSS VSS sg13_lv_nmos w=0.15u l=40u   $ about 0.4 uA, sets the clear delay
xhold_c hold VSS cap_cmim w=14u l=14u                  $ 0.3 pF, holds ground while VDD ramps
xclr_n clr hold VSS VSS sg13_lv_nmos w=0.42u l=0.13u   $ light load on HOLD
xclr_p clr hold VDD VDD sg13_lv_pmos w=0.64u l=0.13u   $ light load on HOLD
xclrb_n clr_b clr VSS VSS sg13_lv_nmos w=0.42u l=0.13u $ drives two clear gates
xclrb_p clr_b clr VDD VDD sg13_lv_pmos w=0.64u l=0.13u $ drives two clear gates
xclr_sync_master sync_master clr_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ overrides a 0.3u keeper
xclr_sync_slave en_s clr VSS VSS sg13_lv_nmos w=1u l=0.13u             $ overrides a 0.3u keeper
xclr_toggle_master toggle_master clr VSS VSS sg13_lv_nmos w=1u l=0.13u $ overrides a 0.3u keeper
xclr_toggle_slave toggle_slave clr_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ overrides a 0.3u keeper, CLK low

* ENABLE SYNCHRONISER
* EN is sampled by a full flop rather than a latch so that the toggle flop only sees
* EN_S change just after a TRIG edge and cannot go metastable into the clock tree.
* A stop that arrives during a low phase therefore lets one more full CLK period out.
xsync_in_n req_b phase_n sync_master VSS sg13_lv_nmos w=0.42u l=0.13u $ equal n and p, passes both levels
xsync_in_p req_b phase_p sync_master VDD sg13_lv_pmos w=0.42u l=0.13u $ equal n and p, passes both levels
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

* SYNCHRONOUS COUNTER BIT
* A clocked keeper holds the master while it is shut, so a TRIG held high cannot leak it, and the
* master is open while the clock is stopped.
* It is not cleared, because it follows the toggle input while RUN is low.
.subckt quorx_div_count_sync VDD VSS PHASE_N PHASE_P RUN D Q QB
xin_n D PHASE_N m VSS sg13_lv_nmos w=0.3u l=0.13u $ master pass gate, open while TRIG is low
xin_p D PHASE_P m VDD sg13_lv_pmos w=0.3u l=0.13u $ master pass gate
xm_n mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
xm_p mb m VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ master inverter
xmk_nc m PHASE_P mk_n VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper while the master is shut, no contention
xmk_nd mk_n mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ keeper, no contention
xmk_pc m PHASE_N mk_p VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
xmk_pd mk_p mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ keeper, no contention
xout_n mb PHASE_P s VSS sg13_lv_nmos w=0.3u l=0.13u $ slave pass gate, open while TRIG is high
xout_p mb PHASE_N s VDD sg13_lv_pmos w=0.3u l=0.13u $ slave pass gate
xs_n Q s VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ slave inverter
xs_p Q s VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ slave inverter
xk_n s Q VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak keeper, overridden by the pass gate
xk_p s Q VDD VDD sg13_lv_pmos w=0.15u l=1u $ weak keeper
xq_n QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ toggle input and selects, kept off the weak slave node
xq_p QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ toggle input and selects
xclr_s s RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ slave cleared high, Q low
.ends quorx_div_count_sync

* RIPPLE COUNTER BIT
* Toggles on the falling edge of CP. Both latches are static, because a ripple bit's clock rests for
* two or four core periods while it counts and for good once the count is reached.
.subckt quorx_div_count_ripple VDD VSS CP CN RUN RUNB Q QB
xin_n QB CP m VSS sg13_lv_nmos w=0.3u l=0.13u $ master pass gate, open while CP is high
xin_p QB CN m VDD sg13_lv_pmos w=0.3u l=0.13u $ master pass gate
xm_n mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter
xm_p mb m VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ master inverter
xmk_n m mb VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak keeper, overridden by the pass gate
xmk_p m mb VDD VDD sg13_lv_pmos w=0.15u l=1u $ weak keeper
xout_n mb CN s VSS sg13_lv_nmos w=0.3u l=0.13u $ slave pass gate, open while CP is low
xout_p mb CP s VDD sg13_lv_pmos w=0.3u l=0.13u $ slave pass gate
xs_n Q s VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ slave inverter, next bit's clock
xs_p Q s VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ slave inverter
xk_n s Q VSS VSS sg13_lv_nmos w=0.15u l=1u $ weak keeper, overridden by the pass gate
xk_p s Q VDD VDD sg13_lv_pmos w=0.15u l=1u $ weak keeper
xq_n QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ toggle input, next bit's clock and the decode
xq_p QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ toggle input
xclr_m m RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master cleared low, overrides the keeper
xclr_s s RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ slave cleared high, Q low
.ends quorx_div_count_ripple
