cowrie-pulse PZ amplifier alone, open-loop gain
* unity feedback through 1 GOhm for the operating point, the inverting input held
* at ac ground by 1 uF, so that the gain at 100 Hz is the open-loop gain
Vdda vdda 0 {vdd}
Iib vdda ib 10u
Vinp inp 0 dc 0.83 ac 1
Rfeedback out inn 1g
Cground inn 0 1u
Xcell vdda 0 inp inn out ib ota_p
Cload out 0 2p

.control
ac lin 1 100 100
let open_loop_gain_db = db(v(out) / v(inp))
echo "open_loop_gain_db = $&open_loop_gain_db"
.endc
.end
