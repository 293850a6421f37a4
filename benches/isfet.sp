* ============================================================================
* isfet.sp    ISFET bench models, reference replica and servo
* ============================================================================

* ----------------------------------------------------------------------------
* Sensor core: level-1 NMOS with terminal resistance
* ----------------------------------------------------------------------------
.subckt isfet_core D S G
Rd      D   di  100
Rs      S   si  100
Mfet    di  G   si  si  isfet_nmos  W=400u L=20u
.model isfet_nmos nmos level=1 kp=14u vto=-2.9 gamma=0 lambda=0
.ends isfet_core

* ----------------------------------------------------------------------------
* Nitride sensor: 55 mV/pH, node PH carries the pH in volts
* ----------------------------------------------------------------------------
.subckt isfet_nit D S REF PH slope=55m
Bvt     G   REF V = -{slope}*(V(PH) - 7)
Xcore   D   S   G   isfet_core
Cd      D   0   200p
Cs      S   0   200p
.ends isfet_nit

* ----------------------------------------------------------------------------
* Oxide sensor: 30 mV/pH with 1 mV/pH2 bow, 24 to 36 mV/pH
* ----------------------------------------------------------------------------
.subckt isfet_oxi D S REF PH
Bvt     G   REF V = -(30m*(V(PH) - 7) + 1m*(V(PH) - 7)*(V(PH) - 7))
Xcore   D   S   G   isfet_core
Cd      D   0   200p
Cs      S   0   200p
.ends isfet_oxi

* ----------------------------------------------------------------------------
* Reference from the sensor's own equation: a replica at 35 uA, Vds 0.4 V,
* source 0.8 V, solved at the run's temperature. The replica's gate loop is
* algebraic (no capacitance), so it holds during a transient.
* ----------------------------------------------------------------------------
.subckt isfet_vref REF
Vs      s   0   0.8
Id      0   d   35u
Xcore   d   s   REF isfet_core
Bref    REF 0   V = -1.5875 + 1e4*(V(d) - 1.2)
.ends isfet_vref

* ----------------------------------------------------------------------------
* Held reference: REF = V(hold) + V(on) * 1e5 * (0.8 - mean of sources).
* With on = 1 it is the pH 7 servo; the bench then alters on to 0 and hold
* to the value found, which holds the reference for the rest of the run.
* ----------------------------------------------------------------------------
.subckt refhold REF SA SB
Vhold   hold 0   -1.58
Von     on   0   1
Bref    REF  0   V = V(hold) + V(on)*1e5*(0.8 - (V(SA) + V(SB))/2)
.ends refhold
