dfrbp_1 CLK to Q delay over supply and temperature

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param slew=0.0966n load=20f
.param ramp={slew/0.6}

* SUPPLY
Vsupply vdd 0 1.2

* UNIT WAVEFORMS
Vresetu resetu 0 PWL(0 0 0.5n 0 {0.5n+ramp} 1)
Vdu du 0 PWL(0 1 4.5n 1 {4.5n+ramp} 0)
Vclku clku 0 PWL(0 0 1.5n 0 {1.5n+ramp} 1 3.5n 1 {3.5n+ramp} 0 5.5n 0 {5.5n+ramp} 1)

* INPUTS SCALED TO SUPPLY
Breset reset_b 0 V = v(vdd)*v(resetu)
Bd d 0 V = v(vdd)*v(du)
Bclk clk 0 V = v(vdd)*v(clku)

Xdut q qn clk d reset_b vdd 0 sg13g2_dfrbp_1
Cq q 0 {load}
Cqn qn 0 {load}

.option method=gear reltol=1e-3

.control
set supplies = ( 1.12 1.16 1.20 )
set temps = ( -40 -25 -10 0 10 25 40 50 60 75 85 100 125 )
echo "vdd temp rise_ps fall_ps" > temperature_band_fine.txt
foreach vsup $supplies
  foreach t $temps
    alter vsupply dc = $vsup
    option temp = $t
    tran 1p 7.5n 0 5p
    let half = $vsup/2
    meas tran trise trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
    meas tran tfall trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
    let rps = trise*1e12
    let fps = tfall*1e12
    echo "$vsup $t $&rps $&fps" >> temperature_band_fine.txt
    destroy all
  end
end
quit
.endc
.end
