* ==============================================================================
* code_sweep.spice  Code pins from one swept source, for a continued DC sweep
* ==============================================================================

* The deck sets .param first_code and last_code before this file is read, and
* sweeps Vsweep from 4*first_code to 4*last_code + 3 in steps of 1. Each code
* takes four points of the sweep:
*
*   4 c      make:    every node of the code path that rises for code c is at
*                     its new level, every node that falls is still at its old
*   4 c + 1  half:    the falling nodes halfway down
*   4 c + 2  break:   every node at its level for code c
*   4 c + 3  release: the pins are off; this point is the channel's own DC
*                     solution at code c, and the only one a deck reads
*
* A level-shifter latch has no DC path from one state to the other (its input
* folds the solution), so a sweep of the pins alone stops at the first bit.
* The pins below hold the nodes of each bit's path, from the level shifter's
* input inverter to the DAC's switch gates, with 1 S towards their levels
* while a code changes, and let go once the new code holds. Rising before
* falling keeps one switch of each DAC pair on while the other turns off, so
* the pair's source node stays put. Newton's method crossed the switches'
* thresholds in one step at tt and fast_hot, but not at slow_cold, where the
* falling gates need the half step (doc/design_notes.rst 2.26). On the release
* the pins carry no current, because every pinned node already sits at its
* rail.
* The code pins themselves are driven through 2 kohm, as in code_inputs.spice.

Vsweep  sweep  0  {4*first_code}

* Code at this point, the code before it (the first code has none), the point
* within the code, and one bit of a code
.func sweep_code()  {floor(v(sweep)/4 + 1e-6)}
.func sweep_phase() {v(sweep) - 4*sweep_code()}
.func sweep_old()   {max(sweep_code() - 1, first_code)}
.func code_bit(c, k) {floor(c/2**k + 1e-6) - 2*floor(c/2**(k+1) + 1e-6)}

Bcode   code   0  V = sweep_code()
* Pins on for make, half and break; the falling nodes' share of their old level
Bpin    pin    0  V = sweep_phase() < 2.5 ? 1 : 0
Bfall   fall   0  V = sweep_phase() < 0.5 ? 1 : (sweep_phase() < 1.5 ? 0.5 : 0)

Bcode5  code5_drive  0  V = v(vddd)*code_bit(sweep_code(), 5)
Bcode4  code4_drive  0  V = v(vddd)*code_bit(sweep_code(), 4)
Bcode3  code3_drive  0  V = v(vddd)*code_bit(sweep_code(), 3)
Bcode2  code2_drive  0  V = v(vddd)*code_bit(sweep_code(), 2)
Bcode1  code1_drive  0  V = v(vddd)*code_bit(sweep_code(), 1)
Bcode0  code0_drive  0  V = v(vddd)*code_bit(sweep_code(), 0)

Rcode5  code5_drive  code5  2k
Rcode4  code4_drive  code4  2k
Rcode3  code3_drive  code3  2k
Rcode2  code2_drive  code2  2k
Rcode1  code1_drive  code1  2k
Rcode0  code0_drive  code0  2k

* Levels of the nodes that follow a bit (high) and of those that follow its
* complement (low), as fractions of their supply
Bhigh5  high5  0  V = code_bit(sweep_code(), 5) + v(fall)*(max(code_bit(sweep_old(), 5), code_bit(sweep_code(), 5)) - code_bit(sweep_code(), 5))
Blow5   low5   0  V = 1 - code_bit(sweep_code(), 5) + v(fall)*(max(1 - code_bit(sweep_old(), 5), 1 - code_bit(sweep_code(), 5)) - (1 - code_bit(sweep_code(), 5)))
Bhigh4  high4  0  V = code_bit(sweep_code(), 4) + v(fall)*(max(code_bit(sweep_old(), 4), code_bit(sweep_code(), 4)) - code_bit(sweep_code(), 4))
Blow4   low4   0  V = 1 - code_bit(sweep_code(), 4) + v(fall)*(max(1 - code_bit(sweep_old(), 4), 1 - code_bit(sweep_code(), 4)) - (1 - code_bit(sweep_code(), 4)))
Bhigh3  high3  0  V = code_bit(sweep_code(), 3) + v(fall)*(max(code_bit(sweep_old(), 3), code_bit(sweep_code(), 3)) - code_bit(sweep_code(), 3))
Blow3   low3   0  V = 1 - code_bit(sweep_code(), 3) + v(fall)*(max(1 - code_bit(sweep_old(), 3), 1 - code_bit(sweep_code(), 3)) - (1 - code_bit(sweep_code(), 3)))
Bhigh2  high2  0  V = code_bit(sweep_code(), 2) + v(fall)*(max(code_bit(sweep_old(), 2), code_bit(sweep_code(), 2)) - code_bit(sweep_code(), 2))
Blow2   low2   0  V = 1 - code_bit(sweep_code(), 2) + v(fall)*(max(1 - code_bit(sweep_old(), 2), 1 - code_bit(sweep_code(), 2)) - (1 - code_bit(sweep_code(), 2)))
Bhigh1  high1  0  V = code_bit(sweep_code(), 1) + v(fall)*(max(code_bit(sweep_old(), 1), code_bit(sweep_code(), 1)) - code_bit(sweep_code(), 1))
Blow1   low1   0  V = 1 - code_bit(sweep_code(), 1) + v(fall)*(max(1 - code_bit(sweep_old(), 1), 1 - code_bit(sweep_code(), 1)) - (1 - code_bit(sweep_code(), 1)))
Bhigh0  high0  0  V = code_bit(sweep_code(), 0) + v(fall)*(max(code_bit(sweep_old(), 0), code_bit(sweep_code(), 0)) - code_bit(sweep_code(), 0))
Blow0   low0   0  V = 1 - code_bit(sweep_code(), 0) + v(fall)*(max(1 - code_bit(sweep_old(), 0), 1 - code_bit(sweep_code(), 0)) - (1 - code_bit(sweep_code(), 0)))

* One bit's path: the level shifter's input inverter, latch, buffers and
* outputs, and the DAC's two switch gates
.subckt sweep_pins inb latch latchb bufb buf out outb gatep gaten high low pin vdd vddd vss
Binb     inb     vss  I = v(pin)*(v(inb)    - v(vddd)*v(low))
Blatch   latch   vss  I = v(pin)*(v(latch)  - v(vdd)*v(high))
Blatchb  latchb  vss  I = v(pin)*(v(latchb) - v(vdd)*v(low))
Bbufb    bufb    vss  I = v(pin)*(v(bufb)   - v(vdd)*v(low))
Bbuf     buf     vss  I = v(pin)*(v(buf)    - v(vdd)*v(high))
Bout     out     vss  I = v(pin)*(v(out)    - v(vdd)*v(high))
Boutb    outb    vss  I = v(pin)*(v(outb)   - v(vdd)*v(low))
Bgatep   gatep   vss  I = v(pin)*(v(gatep)  - v(vdd)*v(high))
Bgaten   gaten   vss  I = v(pin)*(v(gaten)  - v(vdd)*v(low))
.ends sweep_pins

Xpin5  xdut.xls_code5.inb xdut.xls_code5.latch xdut.xls_code5.latchb xdut.xls_code5.bufb
+      xdut.xls_code5.buf xdut.d5 xdut.db5 xdut.xdac.gatep5 xdut.xdac.gaten5
+      high5 low5 pin vdd vddd 0 sweep_pins
Xpin4  xdut.xls_code4.inb xdut.xls_code4.latch xdut.xls_code4.latchb xdut.xls_code4.bufb
+      xdut.xls_code4.buf xdut.d4 xdut.db4 xdut.xdac.gatep4 xdut.xdac.gaten4
+      high4 low4 pin vdd vddd 0 sweep_pins
Xpin3  xdut.xls_code3.inb xdut.xls_code3.latch xdut.xls_code3.latchb xdut.xls_code3.bufb
+      xdut.xls_code3.buf xdut.d3 xdut.db3 xdut.xdac.gatep3 xdut.xdac.gaten3
+      high3 low3 pin vdd vddd 0 sweep_pins
Xpin2  xdut.xls_code2.inb xdut.xls_code2.latch xdut.xls_code2.latchb xdut.xls_code2.bufb
+      xdut.xls_code2.buf xdut.d2 xdut.db2 xdut.xdac.gatep2 xdut.xdac.gaten2
+      high2 low2 pin vdd vddd 0 sweep_pins
Xpin1  xdut.xls_code1.inb xdut.xls_code1.latch xdut.xls_code1.latchb xdut.xls_code1.bufb
+      xdut.xls_code1.buf xdut.d1 xdut.db1 xdut.xdac.gatep1 xdut.xdac.gaten1
+      high1 low1 pin vdd vddd 0 sweep_pins
Xpin0  xdut.xls_code0.inb xdut.xls_code0.latch xdut.xls_code0.latchb xdut.xls_code0.bufb
+      xdut.xls_code0.buf xdut.d0 xdut.db0 xdut.xdac.gatep0 xdut.xdac.gaten0
+      high0 low0 pin vdd vddd 0 sweep_pins
