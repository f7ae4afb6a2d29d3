channel_test  SDD21 and pulse response of the channel
* ============================================================================
* channel_test.sp  channel between 100 ohm terminations
* ============================================================================
.include channel.sp

* source, 0.8 V differential open circuit for one 500 ps UI
vsp sp 0 dc 0 ac 0.5     pulse(0  0.4 1n 30p 30p 470p 1)
vsn sn 0 dc 0 ac 0.5 180 pulse(0 -0.4 1n 30p 30p 470p 1)
rsp sp inp 50
rsn sn inn 50

xchannel inp inn outp outn channel

* load
rlp outp 0 50
rln outn 0 50

.control
set wr_singlescale
set wr_vecnames

* The sweep starts at DC on a uniform 5 MHz grid so that the check can sum
* it back into a pulse response.
ac lin 4001 0 20g
let s21_re = real(2*(v(outp)-v(outn)))
let s21_im = imag(2*(v(outp)-v(outn)))
wrdata channel_ac.dat s21_re s21_im

tran 1p 20n 0 1p
let vsource = v(sp)-v(sn)
let vout = v(outp)-v(outn)
wrdata channel_pulse.dat vsource vout
.endc
.end
