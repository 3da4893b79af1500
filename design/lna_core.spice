* the drawn core: pad, both cascodes, the bias and the gain switch, without the coils
.subckt lna_core rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 gnd
xrfin rfin rf1 gnd lna_rfin
xs1 b1 e1 c2 vb1 vcc vs1 casbd_hg casbd_lg gnd lna_stage1
xs2 c2 m b3 c4 rfout vb2 vcc vs2 gnd lna_stage2
xbias iref en vb1 vb2 vcc gnd lna_bias
xgain gain casbd_hg casbd_lg vcc gnd lna_gain
.ends lna_core
