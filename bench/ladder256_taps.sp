Tap voltages of the extracted ladder256 at tt, VREFH = 1.8 V
* Run after signoff run signoff/rstring8.toml, which writes the extracted netlist.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/signoff/rstring8/netlists/ladder256.spice

.include ladder256_dut.inc
vrefh vrefh 0 1.8

.control
set num_threads=1
op
set numdgt=7

* TAPS
let taps = vector(256)
let k = 1
dowhile k < 256
  let taps[k] = v(t{$&k})
  let k = k + 1
end

* INL AND DNL, ENDPOINT FIT
let lsb = (taps[255] - taps[0]) / 255
let codes = vector(256)
let inl = (taps - taps[0]) / lsb - codes
let dnl = (taps[1,255] - taps[0,254]) / lsb - 1
let current = -i(vrefh)
print lsb current
print vecmax(abs(inl)) vecmax(abs(dnl))

* ROW BOUNDARIES
* A boundary step holds the last unit of a row, which is turned, and the
* strap, so the mean step of the other turned units is taken off it.
let turned = vector(112)
let r = 0
dowhile r < 16
  let k = 0
  dowhile k < 7
    let p = 16 * r + 2 * k + 1
    let turned[7 * r + k] = taps[p + 1] - taps[p]
    let k = k + 1
  end
  let r = r + 1
end
let boundary = vector(15)
let strap = vector(15)
let r = 0
dowhile r < 15
  let boundary[r] = dnl[16 * r + 15]
  let strap[r] = (taps[16 * r + 16] - taps[16 * r + 15] - mean(turned)) / current
  let r = r + 1
end
print boundary
print strap
.endc
.end
