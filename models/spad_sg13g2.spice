* SPAD macromodel, SG13G2

.param spad_breakdown=10.3
* A small thin-junction diode has from a few hundred ohms to several kilohms (Avalanche photodiodes and
* quenching circuits for single-photon detection, section on passive quenching circuits); 1 kohm is taken.
.param spad_series=1k
.param spad_latch=100u

.subckt spad anode cathode trigger=1 period=2 again=1
* JUNCTION
* The kit diode gives the capacitance only. Its inner node returns through 1 Mohm to a copy of V(anode),
* so the diode's DC current never reaches the anode and the return draws nothing while the anode holds still.
xjunction junction cathode dpantenna dev_a=113.1 dev_p=37.7
* The coupling is 100 pF, over 2500 times the junction. At 1 nF, steps of under a picosecond left the matrix
* ill-conditioned, and paced runs stopped with a timestep too small.
ccouple junction anode 100p
rreturn junction copy 1meg
ecopy copy 0 anode 0 1

* AVALANCHE
vbreakdown cathode avalanche_top {spad_breakdown}
rseries avalanche_top switch_top {spad_series}
* The switch conductance is a bounded function of the control, so ringing of the control under the trapezoidal
* rule can never make it negative.
* A gate on the junction's excess over breakdown lets the switch close only above breakdown, so a trigger while
* the anode is above ve draws nothing. The gate is fully on from 40 mV, below the latch point of spad_latch times
* spad_series (50 mV at 500 ohm), and under 1e-4 at 0 V.
bswitch switch_top switch_bottom i=v(switch_top,switch_bottom)*(1e-15+0.5*(1+tanh((v(control)-0.5)/0.03))
+ *0.5*(1+tanh((v(avalanche_top,anode)-20m)/4m)))
vavalanche switch_bottom anode 0

* LATCH
* The trigger closes the switch and the branch current above spad_latch holds it. The hold term needs the switch
* already closed, which gives the hysteresis, and the control is smooth so the operating point converges.
* again is one more trigger, apart from the repeated ones.
vtrigger pulse second pwl(0 0 {trigger-5p} 0 {trigger+5p} 1 {trigger+25p} 1 {trigger+35p} 0 {period} 0) r=0
vagain second 0 pwl(0 0 {again-5p} 0 {again+5p} 1 {again+25p} 1 {again+35p} 0)
hsense sense 0 vavalanche 10k
blatch target 0 v=max(0,min(1,0.5*(1+tanh((v(pulse)-0.5)/0.025))
+ + 0.5*(1+tanh((v(control)-0.5)/0.025))*0.5*(1+tanh((v(sense)-10k*spad_latch)/5m))))
rcontrol target control 1k
ccontrol control 0 2f
.ends spad
