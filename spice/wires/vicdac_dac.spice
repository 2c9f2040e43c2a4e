* ==============================================================================
* vicdac_dac.spice  Wire loads of the DAC outputs
* ==============================================================================

* ioutp and ioutn run from the unit array to the op-amp's summing nodes.

Xw_sump  sump  vss  cparasitic  c=30f
Xw_sumn  sumn  vss  cparasitic  c=30f
