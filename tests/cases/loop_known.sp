* Known loop for the double-injection probe of the loop bench
* ==============================================================================
* loop_known.sp  Two-pole loop with a known phase margin
* ==============================================================================
* T(s) = 1000 / ((1 + s/p1) (1 + s/p2)) * Rp / (Rp + Ro), with Rp = Rin || Rload
* = 1 kohm and Ro = 1 kohm, so T(0) = 500, p1 = 1 kHz and p2 = 200 kHz: unity
* gain at 286.3 kHz and 35.14 degrees of phase margin. The probe is written as in
* benches/loop.sp: Vinj from the driving side x to the loaded side y, Iinj into x.
Rin    y    0    2k
Egain  n1   0    y   0   -1000
R1     n1   n2   1k
C1     n2   0    {1/(2*3.14159265358979*1k*1e3)}
Ebuf   n3   0    n2  0   1
R2     n3   n4   1k
C2     n4   0    {1/(2*3.14159265358979*1k*2e5)}
Eout   n5   0    n4  0   1
Rout   n5   x    1k
Rload  x    0    2k
Vinj   y    x    dc 0 ac 0
Iinj   0    x    dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 100meg
let known_tv = -v(x)/v(y)
let known_tv_re = real(known_tv)
let known_tv_im = imag(known_tv)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100meg
let known_ti = -(1 + i(vinj))/i(vinj)
let known_ti_re = real(known_ti)
let known_ti_im = imag(known_ti)
let known_tv_re = ac1.known_tv_re
let known_tv_im = ac1.known_tv_im
wrdata known.dat known_tv_re known_tv_im known_ti_re known_ti_im
.endc
.end
