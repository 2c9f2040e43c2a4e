* ==============================================================================
* bench_load.spice  PTAT reference, vcm_ref source and Gilbert quad load
* ==============================================================================

* ------------------------------------------------------------------------------
* PTAT reference
* ------------------------------------------------------------------------------
* VT ln 8 across R1 = 2 Ru of the same rppd unit as Rf, so R1 keeps its own
* noise and temperature coefficient. The mirror into iptat is ideal and is fed
* from vss, so the reference current never appears on a supply of the IP.
* Vunit scales the behavioural source, because ngspice's source stepping ramps
* only independent sources and would otherwise leave Iptat at full value.

.subckt bench_ptat iptat vss
Vunit   unit  vss  1
Bptat   ptat  vss  V = v(unit)*1.380649e-23*(temper+273.15)/1.602176634e-19*log(8)
XR1a    ptat  r1m  vss  rppd  w=1u  l=2.35u  b=0  m=1
XR1b    r1m   r1s  vss  rppd  w=1u  l=2.35u  b=0  m=1
Vsense  r1s   vss  0
Fmirror vss   iptat  Vsense  1
.ends bench_ptat

* ------------------------------------------------------------------------------
* Output common-mode reference
* ------------------------------------------------------------------------------

.subckt bench_vcm vcm_ref vss
Vcm   vcm_source  vss         2.0
Rcm   vcm_source  vcm_ref     1k
Ccm   vcm_ref     vss         10p
.ends bench_vcm

* ------------------------------------------------------------------------------
* Gilbert quad load
* ------------------------------------------------------------------------------
* Four npn13G2 (Nx = 4) fed by a lower pair with a 2 mA tail, so each quad pair
* carries 1 mA. Each collector has its own 0 V source so that the weight
* (Ic1 - Ic2) / (Ic1 + Ic2) of the first pair can be read. outp and outn reach
* the bases through 20 ohm and 100 fF of estimated wiring. vcemax follows the
* largest collector-emitter voltage of the four quad devices. Self-heating is off
* (selft=0): with it, the HBT model's thermal node turns to NaN while ngspice
* searches for the operating point at zero current, and no DC bench converges.

.subckt bench_quad outp outn vccq vss vcemax
Rwirep  outp  basep  20
Rwiren  outn  basen  20
Cwirep  outp  vss    50f
Cwiren  outn  vss    50f
Cbasep  basep vss    50f
Cbasen  basen vss    50f

Rloada  vccq  ca     200
Rloadb  vccq  cb     200
Vic1    ca    c1     0
Vic2    cb    c2     0
Vic3    ca    c3     0
Vic4    cb    c4     0
XQ1     c1    basep  e1   vss  npn13G2  Nx=4  selft=0
XQ2     c2    basen  e1   vss  npn13G2  Nx=4  selft=0
XQ3     c3    basen  e2   vss  npn13G2  Nx=4  selft=0
XQ4     c4    basep  e2   vss  npn13G2  Nx=4  selft=0

Vlower  blower  vss  1.2
XQ5     e1    blower  tail  vss  npn13G2  Nx=4  selft=0
XQ6     e2    blower  tail  vss  npn13G2  Nx=4  selft=0
Itail   tail  vss    2m

Bvcemax vcemax vss V = max(max(v(c1,e1), v(c2,e1)), max(v(c3,e2), v(c4,e2)))
.ends bench_quad
