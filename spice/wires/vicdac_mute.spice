* ==============================================================================
* vicdac_mute.spice  Wire loads of the mute switch
* ==============================================================================

* The switches sit beside the output pins; only their gate lines are counted,
* under vicdac_ls.
