* ==============================================================================
* vicdac_bias.spice  Wire loads of the bias rails
* ==============================================================================

* The rails run across the channel, about 300 um each; iptat also reaches the
* DAC's unit array.

Xw_iptat  iptat  vss  cparasitic  c=60f
Xw_vcasn  vcasn  vss  cparasitic  c=40f
Xw_vbn    vbn    vss  cparasitic  c=40f
Xw_vcn    vcn    vss  cparasitic  c=40f
Xw_vcp    vcp    vss  cparasitic  c=40f
