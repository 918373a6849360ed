.subckt buffer vdda vss en en_b in vbl outp outn ib ib_ref

* the baseline reference feeds the input resistor through a follower, because
* the filtered bias line cannot carry the signal current of that resistor
Xreference vdda vss vbl vbl_drive vbl_drive ib_ref en en_b ota_n

Xnetwork vdda vss en en_b in vbl_drive inp inn outp outn vcm buffer_network
Xamplifier vdda vss inp inn outp outn vcm cmfb cmfb ib fda
.ends buffer
