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
* Reference from the sensor's own equation: a replica held at Vds 0.4 V with
* its source at 0.8 V, whose gate is driven until it carries 35 uA, at the
* run's temperature. The gate node integrates the current error on 1 pF, so
* it settles in tens of nanoseconds from any start, and at DC the replica
* carries exactly 35 uA.
* ----------------------------------------------------------------------------
.subckt isfet_vref REF
Vs      s   0   0.8
Vd      d   0   1.2
Xcore   d   s   REF isfet_core
Bset    0   REF I = 35u + I(Vd)
Cset    REF 0   1p
.ends isfet_vref

* ----------------------------------------------------------------------------
* Trimmed reference: the replica's value plus a trim that the bench sets
* (benches/servo.ngs finds the trim that puts both sources at 0.8 V). With
* use at 0 the trim alone is the reference, held at a value found earlier.
* ----------------------------------------------------------------------------
.subckt reftrim REF
Xreplica rep isfet_vref
Vtrim   trim 0   0
Vuse    use  0   1
Bref    REF  0   V = V(rep)*V(use) + V(trim)
.ends reftrim
