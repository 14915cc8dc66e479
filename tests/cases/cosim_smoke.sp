* trim_sar through d_cosim against a virtual OTA offset

.param offset=13.2                  $ virtual OTA offset in trim LSB
.param lsb=0.1                      $ integrator input per trim LSB, V

* CLOCKS AND RESET
vphi1 phi1_src 0 pulse(0 {vdd} 0.45n 100p 100p 18.4n 40n)
rphi1 phi1_src clk 100
cphi1 clk 0 10f
vphi2 phi2_src 0 pulse(0 {vdd} 20.45n 100p 100p 18.4n 40n)
rphi2 phi2_src phi2 100
cphi2 phi2 0 10f
vrst rst_src 0 pwl(0 0 39.95n 0 40.05n {vdd})
rrst rst_src rst_n 100
crst rst_n 0 10f

* VIRTUAL OTA AND COMPARATOR
* The error follows the trim code and the half-LSB unit, and is integrated
* while hold is low. Hold shorts the integrator, so a strobe that does not
* close an integration reads 0.
berr err 0 v={lsb*(offset + 0.5*v(round)/vdd - (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/vdd)}
rint err integ 10k
cint integ 0 1p
sreset integ 0 hold 0 reset_switch
.model reset_switch sw vt={vdd/2} vh=0.1 ron=1 roff=1e12

* BRIDGES
aclk [clk rst_n phi2] [clk_d rst_d phi2_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acmp [integ] [decision] to_decision
.model to_decision adc_bridge in_low=1m in_high=1m rise_delay=1p fall_delay=1p
astrobe phi2_d strobe invert
.model invert d_inverter rise_delay=1p fall_delay=1p input_load=1f
alatch decision strobe null null cmp_d null latch
.model latch d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ ic=0 data_load=1f clk_load=1f set_load=1f reset_load=1f

* TRIM LOGIC
atrim [rst_d clk_d cmp_d] [done_d round_d hold_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=1p

aout [done_d round_d hold_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done round hold cal trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p
cdone done 0 10f
cround round 0 10f
chold hold 0 10f
ccal cal 0 10f
ctrim4 trim4 0 10f
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f

.control
set num_threads=1
save clk rst_n done cal round hold trim4 trim3 trim2 trim1 trim0 integ
tran 50p 1600n

* TRIM CODE
meas tran high max v(cal)
let half = high / 2
let code = 0
let weight = 16
foreach bit trim4 trim3 trim2 trim1 trim0
  let level = -10
  meas tran level find v($bit) at=1590n
  if level < -5
    echo "error: $bit not measured"
    quit 1
  end
  if level > half
    let code = code + weight
  end
  let weight = weight / 2
end
echo "trim_code = $&code"

* CYCLES TO DONE
let t_done = -1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_first when v(clk)=$&half rise=1 from=$&t_release
meas tran t_done when v(done)=$&half rise=1
if t_done < 0
  echo "error: done never rose"
  quit 1
end
let done_cycle = floor((t_done - t_first)/40n + 0.5) + 1
echo "done_cycle = $&done_cycle"
.endc

.end
