bindr psrr, vin to vout at 5 ma into the transistor sink
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

xsupply vin vcore vref 0 bindr_tb_supplies vin_ac=1

* enables held high
ren ena vcore 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* a resistor would shunt the pass device's r_o and read up to 10 db high, so the load is the mirror
iset 0 set dc 5.05m
xsink sink set 0 bindr_tb_sink
vload vout sink 0

* ac test current drawn from vout, for the pass device's output resistance
iout vout 0 dc 0 ac 0

.control
set num_threads=1
let vout_dc = -1e30
op

* a failed op leaves no plot, so vout_dc keeps the value it cannot take
let vout_dc = v(vout)
if vout_dc lt -1e29
  echo "psrr: operating point failed, no figures"
else
  let iload_ma = i(vload) * 1e3
  let x_dc = v(xdut.xcore.x)
  let x_headroom = v(vin) - v(xdut.xcore.x)
  let pass_vsd = v(vin) - v(vout)
  echo "iload_ma = $&iload_ma"
  echo "vout_dc = $&vout_dc"
  echo "pass_vsd = $&pass_vsd"
  echo "x_dc = $&x_dc"
  echo "x_headroom = $&x_headroom"

  * rejection means nothing at a point that does not regulate
  if (vout_dc lt 1.164) | (vout_dc gt 1.236)
    echo "psrr: vout is outside 1.200 v +-3 %, no psrr figures"
  else
    save vout vin xdut.xcore.gate vout
    ac dec 40 100 100meg
    let rejection = -vdb(vout)

    * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
    let rejection_10k = 1e30
    let rejection_1m = 1e30
    let rejection_min = 1e30
    meas ac rejection_10k find rejection at=10k
    meas ac rejection_1m find rejection at=1meg
    meas ac rejection_min min rejection from=100 to=100meg
    if rejection_10k lt 1e29
      let psrr_10k = rejection_10k
      echo "psrr_10k = $&psrr_10k"
    else
      echo "psrr: 10 khz measurement failed"
    end
    if rejection_1m lt 1e29
      let psrr_1m = rejection_1m
      echo "psrr_1m = $&psrr_1m"
    else
      echo "psrr: 1 mhz measurement failed"
    end
    if rejection_min lt 1e29
      let psrr_worst = rejection_min
      echo "psrr_worst = $&psrr_worst"
    end

    * pass device output resistance at 100 hz from its ports, with no device probe. Each
    * injection moves the pass current by gm vsg + vsd / ro, by nothing for the vin one and
    * by the 1 a drawn from vout for the other, which gives ro.
    let vsg_supply = real(v(vin)[0] - v(xdut.xcore.gate)[0])
    let vsd_supply = real(v(vin)[0] - v(vout)[0])
    set vsg_supply = "$&vsg_supply"
    set vsd_supply = "$&vsd_supply"
    alter @v.xsupply.vin[acmag] = 0
    alter iout acmag=1
    ac lin 1 100 100
    let vsg_load = real(v(vin) - v(xdut.xcore.gate))
    let vsd_load = real(v(vin) - v(vout))
    let ro_pass_ohm = vsd_load - $vsd_supply * vsg_load / $vsg_supply
    echo "ro_pass_ohm = $&ro_pass_ohm"
  end
end
.endc
.end
