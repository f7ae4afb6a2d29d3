* ============================================================================
* clock_source.sp  bench 1 GHz quadrature clocks behind 50 ohm
* ============================================================================

* The bench bit clock is ck_ip. It rises through vcm at first_rise + k * period
* for every k, earlier ones included, and the transmitter starts bit n at
* delay_ps + n * 500 ps, so with first_rise = 0 delay_ps runs from a ck_ip
* rising crossing to the start of an even bit.
.subckt clock_source ck_ip ck_in ck_qp ck_qn
+ params: first_rise=0 period=1n swing=0.6 vcm=1.2 edge=40p

* A negative delay starts each pulse train in mid-period, so the clocks are
* already periodic at t = 0.
.param delay_i = {first_rise - edge/2 - 2*period}
.param delay_q = {first_rise + period/4 - edge/2 - 2*period}
.param low     = {vcm - swing/2}
.param high    = {vcm + swing/2}
.param width   = {period/2 - edge}

* in phase
vip sip 0 pulse({low}  {high} {delay_i} {edge} {edge} {width} {period})
vin sin 0 pulse({high} {low}  {delay_i} {edge} {edge} {width} {period})
rip sip ck_ip 50
rin sin ck_in 50

* quadrature, 250 ps after in phase
vqp sqp 0 pulse({low}  {high} {delay_q} {edge} {edge} {width} {period})
vqn sqn 0 pulse({high} {low}  {delay_q} {edge} {edge} {width} {period})
rqp sqp ck_qp 50
rqn sqn ck_qn 50
.ends clock_source
