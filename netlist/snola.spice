* ======================================================================
* snola.spice   SNOLA: the whole amplifier
* ======================================================================

* The cells, the coil and strap models, the plates beside the core and
* the top level that joins them.

.include coil.spice
.include snola_core.spice
.include snola_ref.spice
.include snola_cbias.spice
.include snola_decap.spice
.include snola_top.spice
