* Clamp released at the start
* Both release flops start set, so the regulated well set by .ic is not clamped to ground in the first cycles.
* High nodes start at 1.6 V, inside every corner's supply, because .ic takes no expression.
* The names are the inner nodes of the kit's dfrtp_1: a_1283_21# is the inverse of Q, and the master holds D.
.ic v(xmacro.xctrl.clamp_seen)=1.6 v(xmacro.clamp_rel)=1.6
.ic v(xmacro.xctrl.xclamp_sync.a_1283_21#)=0 v(xmacro.xctrl.xclamp_sync.a_1108_47#)=1.6
.ic v(xmacro.xctrl.xclamp_sync.a_543_47#)=0 v(xmacro.xctrl.xclamp_sync.a_761_289#)=1.6
.ic v(xmacro.xctrl.xclamp_reg.a_1283_21#)=0 v(xmacro.xctrl.xclamp_reg.a_1108_47#)=1.6
.ic v(xmacro.xctrl.xclamp_reg.a_543_47#)=0 v(xmacro.xctrl.xclamp_reg.a_761_289#)=1.6

* The pump starts idle on the well's starting level.
.include pump_idle.spice
xpump_idle xmacro.xbias.xpump.drive xmacro.xbias.xpump.drive_b
+ xmacro.xbias.xpump.xstate.a_1591_413# xmacro.xbias.xpump.xstate.a_791_264# xmacro.xbias.xpump.xstate.a_986_413# xmacro.xbias.xpump.xstate.a_1150_159#
+ xmacro.xbias.xpump.boost_a xmacro.xbias.xpump.boost_b
+ xmacro.xbias.xpump.out_gate_a xmacro.xbias.xpump.out_gate_b xmacro.xbias.xpump.fly_a xmacro.xbias.xpump.fly_b
+ xmacro.xbias.xpump.open_a xmacro.xbias.xpump.open_b xmacro.xbias.xpump.kick_out_a xmacro.xbias.xpump.kick_out_b
+ xmacro.xbias.xpump.kick_ground_a xmacro.xbias.xpump.kick_ground_b xmacro.xbias.xpump.plate_a xmacro.xbias.xpump.plate_b
+ gw_pump_idle well=-0.6

* Supplies, reference and bitlines start at their levels, and the well at its code-15 target.
* The decks start without an operating point, and a supply stepping up from 0 V at the first point would couple
* the column's deep n-well junction, about 2.4 pF in all, into the well and lift it by 0.35 V.
.ic v(vpw)=-0.6
.ic v(vdd)={vdd}
.ic v(vdda)={vdd}
.ic v(vref)={vref}
.ic v(rst_n)={vdd}
