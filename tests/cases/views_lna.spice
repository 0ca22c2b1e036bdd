* written by meas/model.py: model/snola_lna.va fitted at this corner
.model snola_fit snola_lna gm1=0.05 isat1=0.06 r1=80 l1=2e-11 c1=7.8e-14 in1=5.3e-11 gm2=0.058 isat2=0.023 r2=48 l2=9.8e-12 c2=1.2e-13 in2=1e-10
