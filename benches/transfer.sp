* VICDAC transfer over all 64 codes
* ==============================================================================
* transfer.sp  Vc at every code from one continued DC sweep
* ==============================================================================

* Run by scripts/seeded.tcl: a first run takes a transient operating point at
* code 0 and writes every node voltage, and a second run starts Newton's
* method from those voltages and sweeps the code from 0 to 63 in one .dc, each
* point from the solution of the point before (code_sweep.spice). Every block
* of the channel is in the path, the level shifters included. The deck writes
* the released point of each code, code and vc, and measure.tcl codes turns
* the table into inl_lsb and fs_error_pct. A point that Newton's method does
* not reach from the point before makes ngspice fall back to a transient, and
* seeded.tcl fails the run then.

.include ../spice/vicdac_core.spice
.include include/channel.spice

.param first_code = 0
.param last_code = 63
.csparam sweep_start = {4*first_code}
.csparam sweep_stop = {4*last_code + 3}
.csparam sweep_first = {first_code}
.csparam codes = {last_code - first_code + 1}

.include include/code_sweep.spice

Epd     pd_drive     0  vddd  0  0
Emute   mute_drive   0  vddd  0  0
Rpd     pd_drive     pd     2k
Rmute   mute_drive   mute   2k

Xdut  vdd 0 vddd iptat vcm_ref code5 code4 code3 code2 code1 code0 pd mute
+     outp outn outp outn cm1 cm1 cmfb cmfb vicdac_core

* During the sweep the bench quad's ideal 2 mA tail source gets 100 kohm of
* output resistance (about 3 uA), switched on after the seed: with the ideal
* source Newton's method lost the lower pair at slow_cold for one mismatch
* sample, and with the resistor in the bench load itself the seed transients
* crawled. The 52 sweeps of all four corners with ten samples each gave the
* same nominal figures with and without it, to the printed digits
* (doc/design_notes.rst 2.26).
Vtailg  tailg  0  0
Btailg  xquad.tail  0  I = v(tailg)*v(xquad.tail)/100k

.control
* The seed is a 1 us transient from 0 V with 5 ns steps, run by seeded.tcl
* as a tran with a limit on its points (an optran seed of one offset sample
* at tt crawled for over 7 minutes in two CI runs); 1 us in place of 2 us took
* 28 s against 34 s for that sample, with the same offset to the printed
* digits (doc/design_notes.rst 2.27). seeded.tcl replaces this line in the
* second run by a Newton iteration from the seed.
optran 0 0 0 5n 1u 0
alter @vtailg[dc] = 1
save outp outn vdd code pin xdut.d5 xdut.d4 xdut.d3 xdut.d2 xdut.d1 xdut.d0
+    xdut.db5 xdut.db4 xdut.db3 xdut.db2 xdut.db1 xdut.db0
dc Vsweep $&sweep_start $&sweep_stop 1

* Each released point must hold the code it belongs to, with the pins off,
* the level-shifter outputs within 0.1 V of their rails in all, and the output common
* mode within 20 mV of 2.0 V.
let vc = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let sweep_code = v(code)
let sweep_pin = v(pin)
let rail_high = v(vdd)
let d0 = v(xdut.d0)
let db0 = v(xdut.db0)
let d1 = v(xdut.d1)
let db1 = v(xdut.db1)
let d2 = v(xdut.d2)
let db2 = v(xdut.db2)
let d3 = v(xdut.d3)
let db3 = v(xdut.db3)
let d4 = v(xdut.d4)
let db4 = v(xdut.db4)
let d5 = v(xdut.d5)
let db5 = v(xdut.db5)
let points = length(vc)
let expected = sweep_stop - sweep_start + 1
if abs(points - expected) gt 0.5
  echo "Error: the sweep ended after $&points of $&expected points"
else
  echo "code vc" > transfer.dat
  let k = 0
  while k lt codes
    let i = 4*k + 3
    let c = sweep_code[$&i]
    let high = rail_high[$&i]
    let b0 = floor(c/1) - 2*floor(c/2)
    let b1 = floor(c/2) - 2*floor(c/4)
    let b2 = floor(c/4) - 2*floor(c/8)
    let b3 = floor(c/8) - 2*floor(c/16)
    let b4 = floor(c/16) - 2*floor(c/32)
    let b5 = floor(c/32) - 2*floor(c/64)
    let rail = 0
    let rail = rail + abs(d0[$&i] - b0*high) + abs(db0[$&i] - (1 - b0)*high)
    let rail = rail + abs(d1[$&i] - b1*high) + abs(db1[$&i] - (1 - b1)*high)
    let rail = rail + abs(d2[$&i] - b2*high) + abs(db2[$&i] - (1 - b2)*high)
    let rail = rail + abs(d3[$&i] - b3*high) + abs(db3[$&i] - (1 - b3)*high)
    let rail = rail + abs(d4[$&i] - b4*high) + abs(db4[$&i] - (1 - b4)*high)
    let rail = rail + abs(d5[$&i] - b5*high) + abs(db5[$&i] - (1 - b5)*high)
    let cm = vcm[$&i]
    let vci = vc[$&i]
    if abs(c - sweep_first - k) gt 0.5
      echo "Error: sweep point $&i holds code $&c"
    end
    if abs(sweep_pin[$&i]) gt 0
      echo "Error: the pins are on at code $&c"
    end
    if rail gt 0.1
      echo "Error: the level-shifter outputs lie $&rail V in all from their rails at code $&c"
    end
    if abs(cm - 2.0) gt 0.02
      echo "Error: output common mode $&cm V lies more than 20 mV from 2.0 V at code $&c"
    end
    echo "$&c $&vci" >> transfer.dat
    let k = k + 1
  end
end
.endc
