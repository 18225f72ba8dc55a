output network impedance at the drains
* ----------------------------------------------------------------------------
* outnet.sp  drain impedances of the balun at f0, 2f0 and 3f0
* ----------------------------------------------------------------------------

* The stack and detector are a stated 2.0 pF at each drain, the value that
* the balun was tuned for (the extracted core shows 2.05 pF at d in the off
* state, gate overlap and the detector wells' junction counted).
.param cdrain = 2.0p

vbat  vb    0     dc {vbat}
cdp   d_p   0     {cdrain}
cdn   d_n   0     {cdrain}
xbal  d_p   d_n   rfout vb    0     pa_balun
rload rfout 0     50

* unit currents, antiphase for the differential mode
ip    0     d_p   dc 0 ac 1
in    0     d_n   dc 0 ac 1 180

* one 1 nH coil in the form of the cells, for its Q
iq    0     q1    dc 0 ac 1
lq    q1    q2    1n
xq    q2    0     pa_coil_loss  l=1n

.control
* differential mode
ac lin 3 2.45g 7.35g
let zq = v(q1)
let coil_q_f0 = imag(zq[0])/real(zq[0])
let coil_q_2f0 = imag(zq[1])/real(zq[1])
let coil_q_3f0 = imag(zq[2])/real(zq[2])
echo "coil_q_f0 = $&coil_q_f0"
echo "coil_q_2f0 = $&coil_q_2f0"
echo "coil_q_3f0 = $&coil_q_3f0"
let pin = 0.5*real(v(d_p)) - 0.5*real(v(d_n))
let pout = 0.5*mag(v(rfout))^2/50
let loss = 10*log10(pin/pout)
let balun_loss_db = loss[0]
echo "balun_loss_db = $&balun_loss_db"
let z = v(d_p)
let dm_f0_p_re_ohm = real(z[0])
let dm_f0_p_im_ohm = imag(z[0])
echo "dm_f0_p_re_ohm = $&dm_f0_p_re_ohm"
echo "dm_f0_p_im_ohm = $&dm_f0_p_im_ohm"
let z = -v(d_n)
let dm_f0_n_re_ohm = real(z[0])
let dm_f0_n_im_ohm = imag(z[0])
echo "dm_f0_n_re_ohm = $&dm_f0_n_re_ohm"
echo "dm_f0_n_im_ohm = $&dm_f0_n_im_ohm"
let z = v(d_p)
let dm_2f0_p_re_ohm = real(z[1])
let dm_2f0_p_im_ohm = imag(z[1])
echo "dm_2f0_p_re_ohm = $&dm_2f0_p_re_ohm"
echo "dm_2f0_p_im_ohm = $&dm_2f0_p_im_ohm"
let z = -v(d_n)
let dm_2f0_n_re_ohm = real(z[1])
let dm_2f0_n_im_ohm = imag(z[1])
echo "dm_2f0_n_re_ohm = $&dm_2f0_n_re_ohm"
echo "dm_2f0_n_im_ohm = $&dm_2f0_n_im_ohm"
let z = v(d_p)
let dm_3f0_p_re_ohm = real(z[2])
let dm_3f0_p_im_ohm = imag(z[2])
echo "dm_3f0_p_re_ohm = $&dm_3f0_p_re_ohm"
echo "dm_3f0_p_im_ohm = $&dm_3f0_p_im_ohm"
let z = -v(d_n)
let dm_3f0_n_re_ohm = real(z[2])
let dm_3f0_n_im_ohm = imag(z[2])
echo "dm_3f0_n_re_ohm = $&dm_3f0_n_re_ohm"
echo "dm_3f0_n_im_ohm = $&dm_3f0_n_im_ohm"

* common mode
alter in acphase = 0
ac lin 3 2.45g 7.35g
let z = v(d_p)
let cm_f0_p_re_ohm = real(z[0])
let cm_f0_p_im_ohm = imag(z[0])
echo "cm_f0_p_re_ohm = $&cm_f0_p_re_ohm"
echo "cm_f0_p_im_ohm = $&cm_f0_p_im_ohm"
let z = v(d_n)
let cm_f0_n_re_ohm = real(z[0])
let cm_f0_n_im_ohm = imag(z[0])
echo "cm_f0_n_re_ohm = $&cm_f0_n_re_ohm"
echo "cm_f0_n_im_ohm = $&cm_f0_n_im_ohm"
let z = v(d_p)
let cm_2f0_p_re_ohm = real(z[1])
let cm_2f0_p_im_ohm = imag(z[1])
echo "cm_2f0_p_re_ohm = $&cm_2f0_p_re_ohm"
echo "cm_2f0_p_im_ohm = $&cm_2f0_p_im_ohm"
let z = v(d_n)
let cm_2f0_n_re_ohm = real(z[1])
let cm_2f0_n_im_ohm = imag(z[1])
echo "cm_2f0_n_re_ohm = $&cm_2f0_n_re_ohm"
echo "cm_2f0_n_im_ohm = $&cm_2f0_n_im_ohm"
let z = v(d_p)
let cm_3f0_p_re_ohm = real(z[2])
let cm_3f0_p_im_ohm = imag(z[2])
echo "cm_3f0_p_re_ohm = $&cm_3f0_p_re_ohm"
echo "cm_3f0_p_im_ohm = $&cm_3f0_p_im_ohm"
let z = v(d_n)
let cm_3f0_n_re_ohm = real(z[2])
let cm_3f0_n_im_ohm = imag(z[2])
echo "cm_3f0_n_re_ohm = $&cm_3f0_n_re_ohm"
echo "cm_3f0_n_im_ohm = $&cm_3f0_n_im_ohm"
.endc

.end
