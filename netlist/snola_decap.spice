* ======================================================================
* snola_decap.spice   Bulk and supply plates beside the core
* ======================================================================

* These plates sit in the top level around the drawn core. Each is a
* cap_rfcmim, so its plate and feed inductance is simulated. The bulk
* plates sit behind rsil to damp their resonance with the core's arrays.

.subckt snola_decap vcc cb1 cb2 bb1 bb3 gnd

* common-base rail bulk
xrcb1s cb1   cb1s  gnd   rsil w=4u l=1.57u b=0                      $ 5R, near sqrt(L/C) of bulk plate and array
xccb1  cb1s  gnd   gnd   cap_rfcmim w=38.24u l=38.24u wfeed=30u     $ 2.2 pF, bias decoupling
xrcb2s cb2   cb2s  gnd   rsil w=4u l=1.57u b=0                      $ 5R
xccb2  cb2s  gnd   gnd   cap_rfcmim w=38.24u l=38.24u wfeed=30u     $ 2.2 pF

* mirror outputs
* The cold ends of Lin and Lm see these plates in the common mode only.
* A series rsil turns the shunt coils into lossy branches there and takes
* about 6 dB off the common-mode gain.
xrbb1s bb1   bb1s  gnd   rsil w=1u l=13u b=0                        $ 100R, common-mode damping of Lin
xcbb1  bb1s  gnd   gnd   cap_rfcmim w=25.77u l=25.77u wfeed=24.5u   $ 1.0 pF, bias filter of bb1
xrbb3s bb3   bb3s  gnd   rsil w=1u l=13u b=0                        $ 100R, common-mode damping of Lm
xcbb3  bb3s  gnd   gnd   cap_rfcmim w=25.77u l=25.77u wfeed=24.5u   $ 1.0 pF

* supply
xcvrfa vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u         $ 0.22 pF, RF ground of the core supply
xcvrfb vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xcvrfc vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xcvrfd vcc   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xrvd   vcc   vd    gnd   rsil w=4u l=3.29u b=0                      $ 8R, damps the 1 nH bond, 17R peak at 1.6 GHz
xcvda  vd    gnd   gnd   cap_rfcmim w=57.7u l=57.7u wfeed=30u       $ 5.0 pF, bulk in two legal plates
xcvdb  vd    gnd   gnd   cap_rfcmim w=57.7u l=57.7u wfeed=30u       $ 5.0 pF

.ends snola_decap
