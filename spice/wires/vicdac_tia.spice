* ==============================================================================
* vicdac_tia.spice  Wire loads of the op-amp outputs and feedback
* ==============================================================================

Xw_outp  outp  vss  cparasitic  c=30f
Xw_outn  outn  vss  cparasitic  c=30f
Xw_fbp   fbp   vss  cparasitic  c=10f
Xw_fbn   fbn   vss  cparasitic  c=10f
Xw_cm1i  cm1i  vss  cparasitic  c=10f
