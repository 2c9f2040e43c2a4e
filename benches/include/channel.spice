* ==============================================================================
* channel.spice  Supplies, reference, vcm_ref and quad load of every bench
* ==============================================================================

.include bench_load.spice

.param vdd  = 3.3
.param vddd = 1.2
.param vccq = 2.5

Vvdd   vdd      0  {vdd}
Vvddd  vddd     0  {vddd}
Vvccq  vccq     0  {vccq}

Xptat  iptat    0  bench_ptat
Xvcm   vcm_ref  0  bench_vcm
Xquad  outp  outn  vccq  0  vcemax  bench_quad
