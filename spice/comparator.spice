* bakdet comparator: preamplifier, StrongARM, SR latch, release sequencer and dump sequencer
.subckt bakdet_comparator vdd vss lpp lpn clk sleep vbn eq dump dump_pulse dout clk_logic
.param wpair=20 lpair=1 lload=34

* sleep input
Xsleep_inv_n sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsleep_inv_p sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsleep_buf_n sleep_int sleep_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsleep_buf_p sleep_int sleep_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clock gate
* The sleep NMOS sits at vss, so a clk toggling in sleep only moves the stack's middle node once.
Xgate_n_clk clk_n clk gate_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgate_n_slp gate_mid sleep_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgate_p_clk clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xgate_p_slp clk_n sleep_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clock driver
* 1.5/3 um drives the latch tail and reset devices, about 15 fF (tables/inverter_delay.csv)
Xclk_drv_n clk_int clk_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xclk_drv_p clk_int clk_n vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* preamplifier input pair
* nfet_01v8 has half the lvt's mismatch at equal area, and at gm/ID of about 15 (1.5 uA/um, tables/nfet_01v8_gmid.csv) its tail keeps 0.12 V at ss_cold with a 0.85 V input.
Xpre_in_p pre_n lpp pre_tail vss sky130_fd_pr__nfet_01v8 W={wpair} L={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
Xpre_in_n pre_p lpn pre_tail vss sky130_fd_pr__nfet_01v8 W={wpair} L={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}

* preamplifier loads
* gain 2.8 to 3.3 over the corners in the noise bench
Xpre_load_p vdd pre_p vss sky130_fd_pr__res_high_po w=1.41 l={lload}
Xpre_load_n vdd pre_n vss sky130_fd_pr__res_high_po w=1.41 l={lload}

* preamplifier tail and sleep footer
* six W = 2 um units of the vbn rail, 47 uA at tt (32 at ss_cold, 68 at ff_hot)
Xpre_tail pre_tail vbn pre_foot vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* L = 0.5 um cuts its leakage at ff_hot while vbn is still up
Xpre_footer pre_foot sleep_n vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* StrongARM tail and input pair
Xsa_tail sa_tail clk_int vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsa_in_p sa_x_set pre_p sa_tail vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xsa_in_n sa_x_reset pre_n sa_tail vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* StrongARM cross-coupled pair
* L = 1 um NMOS, whose mismatch dominated the latch offset at W=2 L=0.3
Xsa_nl_set set_n reset_n sa_x_set vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsa_nl_reset reset_n set_n sa_x_reset vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsa_pl_set set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsa_pl_reset reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* StrongARM precharge
Xsa_pre_set set_n clk_int vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_pre_reset reset_n clk_int vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_pre_x_set sa_x_set clk_int vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_pre_x_reset sa_x_reset clk_int vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch output inverters
* An SR latch's input load depends on its state and gave 4 mV of hysteresis, so the latch drives two inverters, which are in the same state in every reset.
Xsa_inv_set_n set set_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsa_inv_set_p set set_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsa_inv_reset_n reset reset_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsa_inv_reset_p reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR latch
* q is cleared in sleep, so dout does not show a stale decision between release and the first edge.
Xsr_q_na q reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsr_q_nb q q_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsr_q_nc q sleep_int vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsr_q_pc sr_q_top sleep_int vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xsr_q_pa sr_q_mid reset sr_q_top vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xsr_q_pb q q_n sr_q_mid vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xsr_qn_na q_n set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsr_qn_nb q_n q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsr_qn_pa sr_qn_mid set vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsr_qn_pb q_n q sr_qn_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output gate, low in sleep
Xout_nand_na out_n q out_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xout_nand_nb out_mid sleep_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xout_nand_pa out_n q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xout_nand_pb out_n sleep_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffer
* 1/2 um drives 20 fF in about 0.1 ns (tables/inverter_delay.csv)
Xout_drv_n dout out_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_drv_p dout out_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* arm condition, clk low while awake
* Taken from clk itself, so a release while clk is high cannot arm through the gated clock's early edge.
Xarm_set_na arm_set clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xarm_set_nb arm_set sleep_int vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xarm_set_pb arm_set_mid clk arm_set vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xarm_set_pa arm_set_mid sleep_int vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sequencer first flop, seq_arm
Xarm_na seq_arm sleep_int vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xarm_nb seq_arm seq_arm_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xarm_pa arm_mid sleep_int vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xarm_pb seq_arm seq_arm_n arm_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xarm_n_na seq_arm_n arm_set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xarm_n_nb seq_arm_n seq_arm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xarm_n_pa arm_n_mid arm_set vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xarm_n_pb seq_arm_n seq_arm arm_n_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* run condition, clk_int high while armed
Xrun_set_na run_set clk_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_set_nb run_set seq_arm_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_set_pa run_set_mid seq_arm_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrun_set_pb run_set clk_n run_set_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sequencer second flop, seq_run
Xrun_na seq_run sleep_int vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_nb seq_run seq_run_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_pa run_mid sleep_int vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrun_pb seq_run seq_run_n run_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrun_n_na seq_run_n run_set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_n_nb seq_run_n seq_run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xrun_n_pa run_n_mid run_set vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xrun_n_pb seq_run_n seq_run run_n_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* eq driver
Xeq_drv_n eq seq_run vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xeq_drv_p eq seq_run vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* logic clock gate
* The enable is set while clk is low and the detector awake (arm_set), and cleared while clk is low and
* it sleeps, so the trim logic's clock starts and stops only in the low phase and a release while clk is
* high gives no short pulse. The clear is cut off by the enable it clears, so in sleep a toggling clk
* moves only the middle nodes of the stacks, once.
Xlogic_clear_na logic_clear clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlogic_clear_nb logic_clear sleep_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlogic_clear_nc logic_clear logic_enable_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlogic_clear_pc logic_clear_top logic_enable_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xlogic_clear_pb logic_clear_mid sleep_n logic_clear_top vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xlogic_clear_pa logic_clear clk logic_clear_mid vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* logic clock enable latch
Xlogic_en_na logic_enable logic_clear vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlogic_en_nb logic_enable logic_enable_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlogic_en_pa logic_en_mid logic_clear vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlogic_en_pb logic_enable logic_enable_n logic_en_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlogic_en_n_na logic_enable_n arm_set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlogic_en_n_nb logic_enable_n logic_enable vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlogic_en_n_pa logic_en_n_mid arm_set vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlogic_en_n_pb logic_enable_n logic_enable logic_en_n_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* logic clock, clk and the enable
* The enable NMOS sits at vss, as in the comparator's own gate.
Xlogic_nand_na clk_logic_n clk logic_nand_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlogic_nand_nb logic_nand_mid logic_enable vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlogic_nand_pa clk_logic_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlogic_nand_pb clk_logic_n logic_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* logic clock driver
* 1/2 um drives the logic's clock pin and its route, about 20 fF, in about 0.1 ns (tables/inverter_delay.csv)
Xlogic_drv_n clk_logic clk_logic_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlogic_drv_p clk_logic clk_logic_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump input, held off in sleep, when the release equalizer shorts the outputs
Xdump_inv_n dump_b dump vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump_inv_p dump_b dump vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_en_na dump_enable dump_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump_en_nb dump_enable sleep_int vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump_en_pa dump_en_mid sleep_int vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_en_pb dump_enable dump_b dump_en_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dump delay line from the gated clock
* The first stage is a NAND with the enable, so that the line rests in the mode without dump. The first
* two stages set the start, about 0.7 ns after the edge at ss_cold, where the StrongARM no longer needs
* its input. The three L = 0.8 um stages set the length, 1.3 ns at ss_cold and 0.8 ns at ff_hot, so that the
* switches let go before the next symbol's first pulse in slow mode (2.4 ns after the edge).
Xdump_delay1_na dump_delay1 clk_int dump_delay1_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_delay1_nb dump_delay1_mid dump_enable vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_delay1_pa dump_delay1 clk_int vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_delay1_pb dump_delay1 dump_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_delay2_n dump_start dump_delay1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump_delay2_p dump_start dump_delay1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_delay3_n dump_delay3 dump_start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump_delay3_p dump_delay3 dump_start vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_delay4_n dump_delay4 dump_delay3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump_delay4_p dump_delay4 dump_delay3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_delay5_n dump_stop_n dump_delay4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump_delay5_p dump_stop_n dump_delay4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dump pulse, from the start tap high to the stop tap low
Xdump_nand_na dump_pulse_n dump_start dump_nand_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_nand_nb dump_nand_mid dump_stop_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_nand_pa dump_pulse_n dump_start vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdump_nand_pb dump_pulse_n dump_stop_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dump pulse driver, to the core's own buffer
Xdump_drv_n dump_pulse dump_pulse_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_drv_p dump_pulse dump_pulse_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimates until drawn
Cw_pre_p pre_p vss 5f
Cw_pre_n pre_n vss 5f
Cw_pre_tail pre_tail vss 3f
Cw_set set_n vss 2f
Cw_reset reset_n vss 2f
Cw_x_set sa_x_set vss 1f
Cw_x_reset sa_x_reset vss 1f
Cw_clk_int clk_int vss 5f
Cw_clk_n clk_n vss 2f
Cw_sleep_n sleep_n vss 5f
Cw_sleep_int sleep_int vss 3f
Cw_set_buf set vss 1f
Cw_reset_buf reset vss 1f
Cw_q q vss 1f
Cw_q_n q_n vss 1f
Cw_seq_arm seq_arm vss 1f
Cw_seq_run seq_run vss 1f
Cw_eq eq vss 3f
Cw_dout dout vss 3f
Cw_logic_clear logic_clear vss 1f
Cw_logic_enable logic_enable vss 1f
Cw_logic_enable_n logic_enable_n vss 1f
Cw_clk_logic_n clk_logic_n vss 1f
Cw_clk_logic clk_logic vss 3f
Cw_dump_enable dump_enable vss 1f
Cw_dump_pulse_n dump_pulse_n vss 1f
Cw_dump_pulse dump_pulse vss 3f
.ends bakdet_comparator
