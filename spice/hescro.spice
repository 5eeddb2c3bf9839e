* HESCRO top level

.subckt hescro VDDA VDDD VSS CLK PD_N RAW HEALTH_FAIL VALID

* control and clock
xpdctl VDDA VSS PD_N CK CLK PD PDB HX HXB HVY HVYB pdctl
xclk VDDA VSS CLK PD CK clkbuf

* core, mid-rail and sampler
xcore VDDA VSS PD PDB HX HXB HVY HVYB MID X V2 Y VBP REFOUT core
xmid VDDA VSS PD PDB VBP MID midbuf
xsa VDDA VSS CK X MID RAW strongarm

* RAW, the let-go of X and the REF window into the VDDD domain
xlsraw VDDA VDDD VSS RAW RAWD lvlshift
xlsgo VDDA VDDD VSS HXB LETGO lvlshift
xlsref VDDA VDDD VSS REFOUT REFOUTD lvlshift

* health test, its SystemVerilog run by Icarus through d_cosim
aindig [CLK PD_N LETGO RAWD REFOUTD] [dclk dpdn dletgo draw dref] health_in
ahealth [dclk dpdn dletgo draw dref] [dvalid dfail] health_rtl
aoutan [dvalid dfail] [VALID HEALTH_FAIL] health_out
.ends hescro

* Bridges switch at 0.8 V, below half of the lowest VDDD, to avoid a late CLK edge at 1.62 V.
.model health_in adc_bridge(in_low=0.8 in_high=0.8 rise_delay=1n fall_delay=1n)
.model health_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/health.vvp"]
.model health_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
