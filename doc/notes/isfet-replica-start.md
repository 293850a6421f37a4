# Sensor reference replica: no start from zero

## Cause
The replica that gives the reference electrode's voltage held its gate
with a behavioural source of gain 1e4 on its drain voltage. In a transient
from zero (`uic`) the drain starts at 0 V, so the reference starts near
-12 kV; the settled power-up of the DC benches stopped at its first time
point ("trouble with isfet_nmos") at ss_3v0_85C.

## Fix
The replica's drain and source are held at 1.2 and 0.8 V, and its gate
node integrates the error between 35 uA and the replica's current on 1 pF,
so it settles within 46 ns from any start and carries exactly 35 uA at DC.
The reference at tt, 27 C is -1.58193 V with either replica.

## Run
A deck of the replica alone: operating point -1.58193 V for both forms,
transient from zero settled to the same value after 46 ns. The DC benches'
power-up then runs at all four corners.
