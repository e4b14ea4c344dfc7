* -----------------------------------------------------------------------------
* nilda_seq.inc   Wake sequencer in d_cosim with kit output buffers
* -----------------------------------------------------------------------------

* kit standard cells, found through the kit's sourcepath
.include sg13g2_stdcell.spice

* compiled sequencer, built from rtl/ and bench/nilda_seq_cosim.sv
* signoff replaces $ROOT by the project's root; a plain ngspice run must do the
* same. ngspice lowercases this path, so it must hold no capital letter.
.model nilda_seq_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/seq/nilda_seq_cosim.vvp"] delay=10p

.subckt nilda_seq_drv VDDD VSS CLK RSTN WAKE EN PRE READY

* input bridges at half of vddd
* The two thresholds are equal, so a slow edge never reaches the logic as X.
.model nilda_seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p
Ain     [%vd(CLK VSS) %vd(RSTN VSS) %vd(WAKE VSS)]
+       [clk_d rstn_d wake_d]                              nilda_seq_in

* sequencer
Aseq    [clk_d rstn_d wake_d] [en_d pre_d ready_d]         nilda_seq_vvp

* output bridges at vddd levels
* The XSPICE default is 1.0 V high and 1 ns edges, so both are set here.
.model nilda_seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p
Aout    [en_d pre_d ready_d]
+       [%vd(en_cell VSS) %vd(pre_cell VSS) %vd(ready_cell VSS)] nilda_seq_out

* kit buffers on VDDD drive the pins
XbufEN    EN    en_cell    VDDD VSS  sg13g2_buf_4
XbufPRE   PRE   pre_cell   VDDD VSS  sg13g2_buf_4
XbufREADY READY ready_cell VDDD VSS  sg13g2_buf_1

.ends nilda_seq_drv
