* ==============================================================================
* static_inputs.spice  Code, pd and mute pins held from vddd
* ==============================================================================

* Each pin is driven through 2 kohm from a source that follows vddd, with its
* level set by the gain: 1 for high, 0 for low. A deck changes a level with
* alter @ecode5[gain] = 0, for example. pd and mute are low: awake, unmuted.

.param code = 63

.include code_inputs.spice

Epd     pd_drive     0  vddd  0  0
Emute   mute_drive   0  vddd  0  0
Rpd     pd_drive     pd     2k
Rmute   mute_drive   mute   2k
