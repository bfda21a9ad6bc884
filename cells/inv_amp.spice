* Pseudo-differential inverter pair
.subckt inv_amp INA INB OUTA OUTB VDDA VSS WELL units=1 pl=0.3u

* A SIDE
xna OUTA INA VSS VSS sg13_lv_nmos w={units*0.5u} l=2u ng={units} ad={units*0.17p} as={units*0.17p} pd={units*1.18u} ps={units*1.18u} $ long L for gain, narrow to match the weak PMOS
xpa OUTA INA VDDA WELL sg13_lv_pmos w={units*10u} l={pl} ng={units} ad={units*3.4p} as={units*3.4p} pd={units*10.68u} ps={units*10.68u} $ 20x NMOS width puts the trip point near VDDA/2; pl, 0.3 um by default, a longer channel for more output resistance

* B SIDE
xnb OUTB INB VSS VSS sg13_lv_nmos w={units*0.5u} l=2u ng={units} ad={units*0.17p} as={units*0.17p} pd={units*1.18u} ps={units*1.18u}
xpb OUTB INB VDDA WELL sg13_lv_pmos w={units*10u} l={pl} ng={units} ad={units*3.4p} as={units*3.4p} pd={units*10.68u} ps={units*10.68u}
.ends inv_amp
