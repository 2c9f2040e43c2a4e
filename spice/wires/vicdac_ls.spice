* ==============================================================================
* vicdac_ls.spice  Wire loads of the level-shifter outputs
* ==============================================================================

* Each shifter output runs about 100 um to the gates it drives.

Xw_d5      d5       vss  cparasitic  c=15f
Xw_d4      d4       vss  cparasitic  c=15f
Xw_d3      d3       vss  cparasitic  c=15f
Xw_d2      d2       vss  cparasitic  c=15f
Xw_d1      d1       vss  cparasitic  c=15f
Xw_d0      d0       vss  cparasitic  c=15f
Xw_db5     db5      vss  cparasitic  c=15f
Xw_db4     db4      vss  cparasitic  c=15f
Xw_db3     db3      vss  cparasitic  c=15f
Xw_db2     db2      vss  cparasitic  c=15f
Xw_db1     db1      vss  cparasitic  c=15f
Xw_db0     db0      vss  cparasitic  c=15f
Xw_pd_h    pd_h     vss  cparasitic  c=25f
Xw_pdb_h   pdb_h    vss  cparasitic  c=25f
Xw_mute_h  mute_h   vss  cparasitic  c=25f
Xw_muteb_h muteb_h  vss  cparasitic  c=25f
