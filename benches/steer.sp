* KOMID steering switches: share of the compliance voltage

* ------------------------------------------------------------------
* steer.sp    switch block bench, output at the compliance limit
* ------------------------------------------------------------------

.include spice/komid_top.spice
.include benches/komid_fixture.spice

.option num_threads=1 method=gear reltol=1e-4

VDD   VDD 0 {vdd}
XDUT  VDD 0 PIN_IREF PIN_RANGE PIN_D0 PIN_D1 PIN_D2 PIN_D3 PIN_D4 PIN_D5 IOUT komid_top

* reference, current measured out of the pin
VIREF PIN_IREF REF 0
XREF  REF 0 komid_reference

* output held 0.65 V below VDD, the compliance limit
VOUT  IOUT 0 {vdd - 0.65}

* high range, code 63, pins through 1 kOhm
VHIGH SRC_HIGH 0 {vdd}
RRANGE SRC_HIGH PIN_RANGE 1k
RD0    SRC_HIGH PIN_D0 1k
RD1    SRC_HIGH PIN_D1 1k
RD2    SRC_HIGH PIN_D2 1k
RD3    SRC_HIGH PIN_D3 1k
RD4    SRC_HIGH PIN_D4 1k
RD5    SRC_HIGH PIN_D5 1k

.control
set num_threads=1
save i(vout) i(viref) v(iout) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5)
tran 1n 300n 0 10n

* source to drain of each on switch over the last 50 ns
meas tran out_amps avg i(vout) from = 250n to = 300n
meas tran ref_amps avg i(viref) from = 250n to = 300n
meas tran out_v avg v(iout) from = 250n to = 300n
let iout_ua = out_amps * 1e6
let iref_ua = ref_amps * 1e6
echo "iout_ua = $&iout_ua"
echo "iref_ua = $&iref_ua"

set worst = 0
let bit = 0
while bit < 6
  meas tran drop avg v(xdut.c$&bit) from = 250n to = 300n
  let drop = drop - out_v
  echo "drop{$&bit}_v = $&drop"
  let previous = $worst
  if drop > previous
    set worst = "$&drop"
  end
  let bit = bit + 1
end

echo "switch_share_v = $worst"
.endc

.end
