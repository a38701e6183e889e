small-signal S-parameters of the core and of the amplifier
* ------------------------------------------------------------------------------
* sparam.sp    small-signal port records of the core and amplifier
* ------------------------------------------------------------------------------
.include ../spice/wigeon_analog.spice
.include ../spice/balun_in.spice
.include ../spice/balun_out.spice

.param vdd=1.8 vpa=3.3 hp=0 code=14
.param t_ramp=2u
.csparam vdd_value={vdd} t_ramp_value={t_ramp}
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------
* Each copy has its own package: 1 nH and 0.2 Ohm on each supply pin and
* 0.3 nH on each ground pin. The input balun returns through a ground pin of
* its own, because a ground shared with the cell couples the output back to
* the input. The core's ports and the code pins return to the chip's ground.
.param lsupply=1n rsupply=0.2 lground=0.3n

vvpa   vpa_board 0 dc {vpa} pwl(0 0 {t_ramp} {vpa})
vvdd   vdd_board 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})

lpkc1  vpa_board pc1 {lsupply}
rpkc1  pc1 vpa_c {rsupply}
lpkc2  vdd_board pc2 {lsupply}
rpkc2  pc2 vdd_c {rsupply}
lpkcg  gnd_c 0 {lground}

lpka1  vpa_board pa1 {lsupply}
rpka1  pa1 vpa_a {rsupply}
lpka2  vdd_board pa2 {lsupply}
rpka2  pa2 vdd_a {rsupply}
lpkag  gnd_a 0 {lground}

* ------------------------------------------------------------------------------
* Logic pins, one set a copy
* ------------------------------------------------------------------------------
vcd4  cd4 gnd_c dc {vdd*bit(code,16)} pwl(0 0 {t_ramp} {vdd*bit(code,16)})
vcd3  cd3 gnd_c dc {vdd*bit(code,8)}  pwl(0 0 {t_ramp} {vdd*bit(code,8)})
vcd2  cd2 gnd_c dc {vdd*bit(code,4)}  pwl(0 0 {t_ramp} {vdd*bit(code,4)})
vcd1  cd1 gnd_c dc {vdd*bit(code,2)}  pwl(0 0 {t_ramp} {vdd*bit(code,2)})
vcd0  cd0 gnd_c dc {vdd*bit(code,1)}  pwl(0 0 {t_ramp} {vdd*bit(code,1)})
vcen  cen gnd_c 0
vchp  chp gnd_c dc {vdd*hp} pwl(0 0 {t_ramp} {vdd*hp})
vad4  ad4 gnd_a dc {vdd*bit(code,16)} pwl(0 0 {t_ramp} {vdd*bit(code,16)})
vad3  ad3 gnd_a dc {vdd*bit(code,8)}  pwl(0 0 {t_ramp} {vdd*bit(code,8)})
vad2  ad2 gnd_a dc {vdd*bit(code,4)}  pwl(0 0 {t_ramp} {vdd*bit(code,4)})
vad1  ad1 gnd_a dc {vdd*bit(code,2)}  pwl(0 0 {t_ramp} {vdd*bit(code,2)})
vad0  ad0 gnd_a dc {vdd*bit(code,1)}  pwl(0 0 {t_ramp} {vdd*bit(code,1)})
vaen  aen gnd_a 0
vahp  ahp gnd_a dc {vdd*hp} pwl(0 0 {t_ramp} {vdd*hp})

* ------------------------------------------------------------------------------
* Core with four 50 Ohm ports
* ------------------------------------------------------------------------------
* The drains are fed from the chip's VPA through ideal chokes and every port
* is coupled through an ideal block. Both hold 1 nH and 1 fF during the
* power-up and are raised to 1 H and 1 F before the small-signal runs.
xcore  inp inn outp outn vpa_c vdd_c gnd_c itrim_core cen cd4 cd3 cd2 cd1 cd0 cmp_core chp wigeon_analog
ricore itrim_core gnd_c 100meg
vcore  vpa_c feed 0
lchp   feed outp 1n
lchn   feed outn 1n

vport1 s1 gnd_c dc 0 ac 0
vport2 s2 gnd_c dc 0 ac 0
vport3 s3 gnd_c dc 0 ac 0
vport4 s4 gnd_c dc 0 ac 0
rport1 s1 t1 50
rport2 s2 t2 50
rport3 s3 t3 50
rport4 s4 t4 50
cblk1  t1 inp  1f
cblk2  t2 inn  1f
cblk3  t3 outp 1f
cblk4  t4 outn 1f

* ------------------------------------------------------------------------------
* Amplifier with its baluns, 50 Ohm ports
* ------------------------------------------------------------------------------
* The baluns are on the die. The output centre tap takes the chip's VPA.
xbin   rfin ainp ainn gnd_in                              balun_in
lpkin  gnd_in 0 {lground}
xamp   ainp ainn aoutp aoutn vpa_a vdd_a gnd_a itrim_amp aen ad4 ad3 ad2 ad1 ad0 cmp_amp ahp wigeon_analog
riamp  itrim_amp gnd_a 100meg
vcell  vpa_a vpa_cell 0
xbout  aoutp aoutn vpa_cell rfout aret gnd_a              balun_out
xosw   ahp aret vpa_a vdd_a gnd_a                         out_sw

vamp1  a1 0 dc 0 ac 0
vamp2  a2 0 dc 0 ac 0
ramp1  a1 rfin  50
ramp2  a2 rfout 50

* The power-up runs with gear integration and the default solver, see the
* design notes.
.option num_threads=1 method=gear

.save i(vcore) i(vcell) v(inp) v(inn) v(outp) v(outn) v(gnd_c) v(rfin) v(rfout)
+ i(vport1) i(vport2) i(vport3) i(vport4) i(vamp1) i(vamp2) v(aret) v(gnd_a)

.control
* Both modes, each from a power-up of its own, so that the operating point
* starts from the bias that the power-up found.
set wr_singlescale
set suffix = ""
foreach hp_mode 0 1
  if $hp_mode = 1
    alter vchp dc = $&vdd_value
    alter vahp dc = $&vdd_value
    alter @vchp[pwl] = [ 0 0 $&t_ramp_value $&vdd_value ]
    alter @vahp[pwl] = [ 0 0 $&t_ramp_value $&vdd_value ]
    alter lchp = 1n
    alter lchn = 1n
    alter cblk1 = 1f
    alter cblk2 = 1f
    alter cblk3 = 1f
    alter cblk4 = 1f
    set suffix = "_hp"
  end

  * power-up of both copies
  tran 20n 12u
  meas tran iq_core_a avg i(vcore) from=9u to=12u
  meas tran iq_amp_a avg i(vcell) from=9u to=12u
  set powerup_core = "$&iq_core_a"
  set powerup_amp = "$&iq_amp_a"

  * ideal chokes and blocks
  alter lchp = 1
  alter lchn = 1
  alter cblk1 = 1
  alter cblk2 = 1
  alter cblk3 = 1
  alter cblk4 = 1

  * operating point used by every ac run
  op
  let iq_core_powerup_ma$suffix = 1000 * $powerup_core
  let iq_powerup_ma$suffix = 1000 * $powerup_amp
  let iq_core_ma$suffix = 1000 * i(vcore)
  let iq_ma$suffix = 1000 * i(vcell)
  print iq_powerup_ma$suffix iq_ma$suffix iq_core_powerup_ma$suffix iq_core_ma$suffix

  * The load switch's return sits at VDD when the switch is open and near VSS
  * when it is closed, so a switch closed in standard mode shows here.
  let ret_v$suffix = v(aret) - v(gnd_a)
  print ret_v$suffix

  * Small time steps make the cell's body nodes wander by several percent in a
  * power-up, so the check only catches a different branch of the bias loop.
  let off_amp = abs(1000 * i(vcell) / $powerup_amp / 1000 - 1)
  let off_core = abs(1000 * i(vcore) / $powerup_core / 1000 - 1)
  if off_amp < 0.15
    echo Amplifier operating point matches its power-up state
  else
    echo Error: the operating point of the amplifier is not its power-up state
  end
  if off_core < 0.15
    echo Core operating point matches its power-up state
  else
    echo Error: the operating point of the core is not its power-up state
  end

  * core, one port driven at a time
  foreach port 1 2 3 4
    alter @vport{$port}[acmag] = 1
    ac dec 100 0.1g 10g
    alter @vport{$port}[acmag] = 0
    let v1r = real(v(inp) - v(gnd_c))
    let v1i = imag(v(inp) - v(gnd_c))
    let v2r = real(v(inn) - v(gnd_c))
    let v2i = imag(v(inn) - v(gnd_c))
    let v3r = real(v(outp) - v(gnd_c))
    let v3i = imag(v(outp) - v(gnd_c))
    let v4r = real(v(outn) - v(gnd_c))
    let v4i = imag(v(outn) - v(gnd_c))
    let i1r = -real(i(vport1))
    let i1i = -imag(i(vport1))
    let i2r = -real(i(vport2))
    let i2i = -imag(i(vport2))
    let i3r = -real(i(vport3))
    let i3i = -imag(i(vport3))
    let i4r = -real(i(vport4))
    let i4i = -imag(i(vport4))
    wrdata sparam_core{$port}{$suffix}.dat v1r v1i v2r v2i v3r v3i v4r v4i i1r i1i i2r i2i i3r i3i i4r i4i
  end

  * amplifier, RFIN then RFOUT
  foreach port 1 2
    alter @vamp{$port}[acmag] = 1
    ac dec 100 0.1g 10g
    alter @vamp{$port}[acmag] = 0
    let v1r = real(v(rfin))
    let v1i = imag(v(rfin))
    let v2r = real(v(rfout))
    let v2i = imag(v(rfout))
    let i1r = -real(i(vamp1))
    let i1i = -imag(i(vamp1))
    let i2r = -real(i(vamp2))
    let i2i = -imag(i(vamp2))
    wrdata sparam_amp{$port}{$suffix}.dat v1r v1i v2r v2i i1r i1i i2r i2i
  end
end
.endc
.end
