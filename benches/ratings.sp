* ratings: dr_csl_saff rated figures, read by every bench and the datasheet
* ============================================================================
* ratings.sp   CSL-SAFF rated clock, sensitivity, common mode and load
* ============================================================================

* sens_mvpp is the peak-to-peak value of V(D) - V(DB), so a bench drives plus
* and minus half of it about vcm. cload is the rated load on each of Q and QB,
* also used for the kit flip-flop that the datasheet compares.
.param fclk      = 2g
.param sens_mvpp = 50
.param vcm       = 0.2
.param cload     = 5f
