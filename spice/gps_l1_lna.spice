* GPS L1 LNA macro, top level

.subckt gps_l1_lna vdd vss gnd_rf rf_in rf_out test_mode test_sel test_pin

* bias
xbias vdd vss pbias cgm_bias
xmirror vdd vss pbias vgate vcas vgb nsink icopy bias_mirror

* amplifier
xesd vdd vss rf_in esd_rf
xcore vdd vss rf_in rf_out tank src vgate vcas lna_core
xls src gnd_rf lumped_inductor l=3.275n q=8
xlload vdd tank lumped_inductor l=9.9n q=8

* test path
xdet vdd vss rf_out det_out vgb nsink env_detector
xlogic vdd vss test_mode test_sel en_det en_det_b en_copy en_copy_b mode_logic
xmux vdd vss det_out icopy test_pin en_det en_det_b en_copy en_copy_b test_mux

.ends
