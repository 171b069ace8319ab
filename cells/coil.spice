* Tank coil pi model
.subckt coil a b ct vss

* winding halves
* The coil is the one part with no kit device, so plain L, R and C stand in for it.
l_half_a a wind_a 1n $ half of the 2 nH differential inductance
r_half_a wind_a ct 1.41 $ metal loss, winding Q of 10.6 at 2.4 GHz with the substrate loss below
l_half_b b wind_b 1n $ matches l_half_a
r_half_b wind_b ct 1.41 $ matches r_half_a

* substrate from each end
c_oxide_a a sub_a 50f $ half the oxide capacitance under the winding
r_sub_a sub_a vss 1.33k $ equal to the 50 fF reactance at 2.4 GHz for the largest loss, 2.65 kOhm in parallel
c_oxide_b b sub_b 50f $ matches c_oxide_a
r_sub_b sub_b vss 1.33k $ matches r_sub_a
.ends coil
