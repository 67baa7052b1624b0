* ============================================================================
* comments.spice   comments and no circuit
* ============================================================================
* dr_csl_saff, extracted by Magic
