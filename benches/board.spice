* Lumped board parts shared by the benches

* SUPPLY
* Regulator output with its source resistance and the board capacitor.
.subckt board_supply out gnd volts=1.8 delay=-1 rise=5u drop=-1 back=-1
* With a delay of zero or more the supply starts at 0 V and ramps up after it. With drop and back it
* also falls to 0 V from drop and ramps up again from back, each over the same rise time.
.param v0={delay < 0 ? volts : 0}
.param t_drop={drop < 0 ? 1 : drop} t_back={drop < 0 ? 2 : back}
Vsrc src gnd pwl(0 {v0} {max(delay, 0) + 1p} {v0} {max(delay, 0) + 1p + rise} {volts}
+ {t_drop} {volts} {t_drop + rise} 0 {t_back} 0 {t_back + rise} {volts})
Rsrc src out 50m
Cbulk out mid 10u ic={v0}
Resr mid gnd 10m
.ends

* PACKAGE PINS
.subckt board_pin chip board
Lpin board mid 1n
Rpin mid chip 50m
.ends

* Double bond, two pins in parallel
.subckt board_pin2 chip board
Lpin board mid 0.5n
Rpin mid chip 25m
.ends

* EXTERNAL CAPACITORS
.subckt board_cfly a b v0=0
Lesl a m1 0.4n
Resr m1 m2 10m
Cfly m2 b 1u ic={v0}
.ends

.subckt board_chold a b v0=0
Lesl a m1 0.4n
Resr m1 m2 10m
Chold m2 b 2.2u ic={v0}
.ends

* OUTPUT FILTER AND EARPIECE
* The 4.2 kohm across the inductor gives Q = 20 at 1.536 MHz.
.subckt board_filter sw out gnd iout=0 vout=0
Lf sw mid 22u ic={iout}
Rdcr mid out 0.25
Rcore sw out 4.2k
Cf out cm 1u ic={vout}
Resr cm gnd 10m
.ends

.subckt board_earpiece out gnd iout=0
Rload out mid 32
Lload mid gnd 20u ic={iout}
.ends
