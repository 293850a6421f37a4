* follower: loop gain of A2 in the channel and of A1 into the V-I converter
* ============================================================================
* follower.sp    follower loop gain with Tian's probe
* ============================================================================
.include benches/isfet.sp

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
* Each follower has its own VDDA source, so its current can be read apart.
Vdda     vdda   0  {vdd}
Vdda2    vdda2  0  {vdd}
Vdda1    vdda1  0  {vdd}
Vdds     vdds   0  {vddd}
Ven      enh    0  {vdd - 0.7}
Ren      enh    en    10k
Venb     enbl   0  0
Renb     enbl   enb   10k

* ----------------------------------------------------------------------------
* Bias generator, gate lines and follower bias currents
* ----------------------------------------------------------------------------
Xbias    vdda 0 en enb vp1 vp1c vn2 vn2c ibf1 ibf2 ibf3 ibf4 ibvi bias_okb  bias_gen
Rok      vdds bias_okb  1meg

* unused follower currents into their usual PMOS diodes
Xd3      ibf3 ibf3 vdda vdda  sg13_hv_pmos w=8u l=4u ng=1 m=1
Xd4      ibf4 ibf4 vdda vdda  sg13_hv_pmos w=8u l=4u ng=1 m=1

* ----------------------------------------------------------------------------
* Nitride channel with the sensor at pH 7
* ----------------------------------------------------------------------------
Vph      ph 0 7
Xref     ref  isfet_vref
Xsn      d s ref ph  isfet_nit
Xis1     vdda vp1 vp1c a s 0  vds_source
Xis2     s vn2 vn2c 0  sink_is2
Xwa      a 0  cparasitic C=20f
Xwnd     d 0  cparasitic C=100f
Xwns     s 0  cparasitic C=100f

* A2 with the probe at its output, ahead of the split to INN and the drain
Xa2      vdda2 0 en enb ibf1 a d o2  follower_amp
Vp2      o2 d  dc 0 ac 0
Ip2      0  d  dc 0 ac 0

* A1 with the probe at its output, ahead of the split to INN and its load
Xa1      vdda1 0 en enb ibf2 s vn o1  follower_buf
Vp1      o1 vn  dc 0 ac 0
Ip1      0  vn  dc 0 ac 0
Xwout    vn 0  cparasitic C=100f

* ----------------------------------------------------------------------------
* Next stage of A1: V-I converter, other input held at 0.8 V
* ----------------------------------------------------------------------------
Vvo      vos 0  0.8
Rvo      vos vo  1k
Xvi      vdda 0 en enb ibvi vo vn iout  vi_conv
Vvg      vg 0  1.5
Viout    iout vg  0

.control
op
let ia2_ua = -i(vdda2) * 1e6
let ia1_ua = -i(vdda1) * 1e6
let offset2_mv = (v(d) - v(a)) * 1000
let offset1_mv = (v(vn) - v(s)) * 1000
echo "a2_supply_ua = $&ia2_ua"
echo "a1_supply_ua = $&ia1_ua"
echo "a2_offset_mv = $&offset2_mv"
echo "a1_offset_mv = $&offset1_mv"

* One loop at a time, because A2's probe moves the sensor source, which is
* A1's input: injecting both at once reads A1's margin several degrees off.
* A2: voltage injection, then current injection
alter vp2 acmag = 1
ac dec 50 1 100meg
let vx2 = v(d)
alter vp2 acmag = 0
alter ip2 acmag = 1
ac dec 50 1 100meg
let ix2 = i(vp2)
alter ip2 acmag = 0

* A1: the same
alter vp1 acmag = 1
ac dec 50 1 100meg
let vx1 = v(vn)
alter vp1 acmag = 0
alter ip1 acmag = 1
ac dec 50 1 100meg
let ix1 = i(vp1)

* Middlebrook's double injection: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), from the
* plots ac1 to ac4 of the four runs above
let tv2 = -(ac1.vx2 + 1) / ac1.vx2
let ti2 = -ac2.ix2 / (1 + ac2.ix2)
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tv1 = -(ac3.vx1 + 1) / ac3.vx1
let ti1 = -ix1 / (1 + ix1)
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let gain2 = db(t2)
let phase2 = cph(t2) * 180 / pi
let gain1 = db(t1)
let phase1 = cph(t1) * 180 / pi

* unity loop gain, phase margin and DC loop gain
meas ac f2 when gain2 = 0 fall = 1
meas ac ph2 find phase2 when gain2 = 0 fall = 1
meas ac f1 when gain1 = 0 fall = 1
meas ac ph1 find phase1 when gain1 = 0 fall = 1
let pm2 = 180 + ph2
let pm1 = 180 + ph1
let gbw2 = f2 / 1000
let gbw1 = f1 / 1000
let dc2 = gain2[0]
let dc1 = gain1[0]
echo "pm_deg = $&pm2"
echo "gbw_khz = $&gbw2"
echo "loop_gain_db = $&dc2"
echo "pm_deg = $&pm1"
echo "gbw_khz = $&gbw1"
echo "loop_gain_db = $&dc1"
.endc
.end
