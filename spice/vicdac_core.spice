* ==============================================================================
* vicdac_core.spice  Analog channel with its level shifters
* ==============================================================================

* code5..code0, pd and mute are vddd-level inputs. The loop-break pin pairs
* (outp/fbp, outn/fbn, cm1o/cm1i, cmfbo/cmfbi) are joined by the level above,
* or opened by the loop bench.

.subckt vicdac_core vdd vss vddd iptat vcm_ref code5 code4 code3 code2 code1
+ code0 pd mute outp outn fbp fbn cm1o cm1i cmfbo cmfbi

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------

Xls_code5  vdd vddd vss code5 d5      db5      vicdac_ls
Xls_code4  vdd vddd vss code4 d4      db4      vicdac_ls
Xls_code3  vdd vddd vss code3 d3      db3      vicdac_ls
Xls_code2  vdd vddd vss code2 d2      db2      vicdac_ls
Xls_code1  vdd vddd vss code1 d1      db1      vicdac_ls
Xls_code0  vdd vddd vss code0 d0      db0      vicdac_ls
Xls_pd     vdd vddd vss pd    pd_h    pdb_h    vicdac_ls
Xls_mute   vdd vddd vss mute  mute_h  muteb_h  vicdac_ls

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------

Xbias  vdd vss iptat pd_h pdb_h vcasn vbn vcn vcp vicdac_bias

Xdac   vdd vss iptat vcasn d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0
+      mute_h muteb_h sump sumn vicdac_dac

Xtia   vdd vss sump sumn fbp fbn outp outn cmfbi cm1o cm1i pd_h pdb_h
+      vbn vcn vcp vicdac_tia

Xcmfb  vdd vss outp outn vcm_ref cmfbo pd_h pdb_h vbn vcn vicdac_cmfb

Xmute  vdd vss outp outn vcm_ref mute_h pd_h pdb_h vicdac_mute

.ends vicdac_core
