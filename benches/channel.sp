channel insertion loss, 50 ohm source and load per side
* ==============================================================================
* channel.sp    insertion loss of the channel model
* ==============================================================================

.include lib/channel.sp
.param wire=1

* link common mode, the termination divider's 9/14 of vdd
Vcm     cm    0     {9*vdd/14}

* differential source, 1 V across
Vsrcp   srcp  cm    dc 0.5   ac 0.5
Vsrcn   srcn  cm    dc -0.5  ac 0.5 180
Rsrcp   srcp  inp   50
Rsrcn   srcn  inn   50

Xchannel inp inn outp outn 0 channel

* far-end load
Rloadp  outp  cm    50
Rloadn  outn  cm    50

.control
op
let dc_s21 = 2*(v(outp)-v(outn))/(v(srcp)-v(srcn))
let dc_loss_db = -20*log10(abs(dc_s21))
print dc_loss_db

ac dec 200 10meg 40g
let s21 = 2*(v(outp)-v(outn))/(v(srcp)-v(srcn))
let loss_db = -db(s21)
meas ac loss_4ghz_db find loss_db at=4g
meas ac loss_8ghz_db find loss_db at=8g
meas ac loss_16ghz_db find loss_db at=16g
.endc

.end
