tune_sar_cosim : tune_sar through d_cosim, one run from READY to DONE
* ============================================================
* tune_sar_cosim.sp : tune_sar in ngspice, one run to DONE
* ============================================================
* The corner header must bring vddd, the kit's LV MOS models and its
* standard-cell netlist (sg13g2_stdcell.spice), which the buffers use.
.include $ROOT/cells/tune_sar.spice

* ------------------------------------------------------------
* Logic supply, clock and control
* ------------------------------------------------------------
VDDD      vddd     0        {vddd}
VCLK      clk      0        PULSE(0 {vddd} 0 0.2n 0.2n 31.05n 62.5n)
VRESETN   resetn   0        PWL(0 0 1u 0 1.0002u {vddd})
VREADY    ready    0        PWL(0 0 2.02u 0 2.0202u {vddd})
VTUNE     tune     0        0

* ------------------------------------------------------------
* Detector stand-in
* ------------------------------------------------------------
* The sense node rises above VRH for every trial code above 21, so the run
* must end on code 21 (10101). DEC follows while CLR is low and EN is high,
* through an RC for a real edge.
BTRIAL    trial    0        V = 16*u(v(code4)-vddd/2) + 8*u(v(code3)-vddd/2) + 4*u(v(code2)-vddd/2)
+                           + 2*u(v(code1)-vddd/2) + u(v(code0)-vddd/2)
BDEC      dec_src  0        V = vddd * u(v(trial)-21.5) * u(vddd/2-v(clr)) * u(v(en)-vddd/2)
RDEC      dec_src  dec      1k
CDEC      dec      0        100f

* ------------------------------------------------------------
* Logic under test
* ------------------------------------------------------------
XSAR      clk resetn ready tune dec code0 code1 code2 code3 code4
+         tp kref en steer az clr busy load done vddd 0 tune_sar

.control
shell iverilog -g2012 -o tune_sar $ROOT/rtl/tune_sar.sv
tran 1n 42u
meas tran t_en WHEN v(en)=0.5*vddd RISE=1
meas tran t_az WHEN v(az)=0.5*vddd FALL=1
meas tran t_load WHEN v(load)=0.5*vddd RISE=1
meas tran t_done WHEN v(done)=0.5*vddd RISE=1
meas tran t_off WHEN v(en)=0.5*vddd FALL=1
meas tran trial_at_load FIND v(trial) AT=t_done
meas tran done_high MIN v(done) FROM=t_done+10n TO=42u
let run_cycles = (t_off - t_en) / 62.5n
let az_cycles = (t_az - t_en) / 62.5n
let load_us = (t_load - t_en) * 1e6
print run_cycles az_cycles load_us trial_at_load done_high
.endc
.end
