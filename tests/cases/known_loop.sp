* two-pole loop loaded at its break
* An inverting transconductor (gain 1000 into 10 kohm parallel 1.59 nF) and a unity
* buffer drive the return node through 10 kohm into 15.9 pF. The amplifier input
* loads the break with 10 kohm parallel 10 pF, so neither side is an ideal source.
.param av=0 ai=0

gamp a 0 x 0 0.1
ra a 0 10k
ca a 0 1.59n
ebuf b 0 a 0 1
rs b y 10k
cy y 0 15.9p
rl x 0 10k
cl x 0 10p

* injection at the break, as in the V-I loop bench
vinj x y dc 0 ac {av}
iinj 0 y dc 0 ac {ai}

.control
set wr_singlescale
alterparam av = 1
reset
ac dec 20 100 200meg
wrdata known_v.dat v(y) v(x)
alterparam av = 0
alterparam ai = 1
reset
ac dec 20 100 200meg
let il = -i(vinj)
wrdata known_i.dat il
.endc
.end
