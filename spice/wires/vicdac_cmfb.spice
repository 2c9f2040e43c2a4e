* ==============================================================================
* vicdac_cmfb.spice  Wire loads of the CMFB output and reference
* ==============================================================================

Xw_cmfbi    cmfbi    vss  cparasitic  c=20f
Xw_vcm_ref  vcm_ref  vss  cparasitic  c=20f
