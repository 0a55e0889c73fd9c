mentank tank admittance, RF model study

* The run folder holds the corner, the extracted core with its rfmode setting and the tank
* loads, and is searched before this folder.
.include rfmode_corner.spice
.include osc_core.spice
.include loads.spice
.include stdcell.spice
.include ../build/coil/coil.spice
.include stimulus.inc

.param code_b=0 tune=0.2

* supplies and bias
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
xbias ibias vbench bench_ibias

* core enabled on the coil, varactor gates released
xdut vdd 0 coil_p coil_n ibias tail_en trim0 trim1 trim2 vtune div_run osc_core
xcoil coil_p coil_n 0 coil
Ven en_src 0 {vdd}
xen tail_en en_src bench_drive
Vdiv div_src 0 {vdd}
xdiv div_run div_src bench_drive

.include tank_loads.inc

* trim code 0 or 7 and the tuning voltage
Vtrim trim_src 0 {vdd*code_b}
xtrim0 trim0 trim_src bench_drive
xtrim1 trim1 trim_src bench_drive
xtrim2 trim2 trim_src bench_drive
Vtune tune_src 0 {tune}
Rtune tune_src vtune 1k

* differential test current across the tank
Iac coil_n coil_p dc 0 ac 1

* coil alone, for its own loss at the tank's resonance
xcoil_alone cp cn 0 coil
Rcp cp 0 1e12
Rcn cn 0 1e12
Iac_coil cn cp dc 0 ac 1

.include klu.inc

.control
set num_threads=1

* codes 0 and 7 at both ends of the tuning range
foreach bit 0 1
  foreach vt 0.2 1.0
    alterparam code_b = $bit
    alterparam tune = $vt
    reset
    ac lin 801 1.8e9 3.2e9

    * net admittance across the tank, and the coil's alone
    let ytank = 1 / (v(coil_p) - v(coil_n))
    let ycoil = 1 / (v(cp) - v(cn))
    let btank = imag(ytank)
    let gtank = real(ytank)
    let gcoil = real(ycoil)
    let dbdf = deriv(btank)

    * resonance where the susceptance turns capacitive
    meas ac f0 when btank=0 rise=1
    meas ac gnet find gtank when btank=0 rise=1
    meas ac gloss find gcoil when btank=0 rise=1
    meas ac slope find dbdf when btank=0 rise=1

    * differential capacitance, core conductance and coil Q at resonance
    let code = 7*$bit
    let millivolt = $vt*1000
    let f0_mhz = f0 / 1e6
    let cdiff_ff = slope / (4 * pi) * 1e15
    let gnet_ms = gnet * 1e3
    let gcore_ms = (gnet - gloss) * 1e3
    let rp_coil_ohm = 1 / gloss
    let q_coil = 2 * pi * f0 * slope / (4 * pi) / gloss
    set point = c{$&code}_v{$&millivolt}
    echo {$point}_f0_mhz = $&f0_mhz
    echo {$point}_cdiff_ff = $&cdiff_ff
    echo {$point}_gnet_ms = $&gnet_ms
    echo {$point}_gcore_ms = $&gcore_ms
    echo {$point}_rp_coil_ohm = $&rp_coil_ohm
    echo {$point}_q_coil = $&q_coil
    destroy all
  end
end
.endc

.end
