Thrum OTA gain over the output swing
* ------------------------------------------------------------------
* ota_gain.sp
* OTA open-loop gain over the output swing
* ------------------------------------------------------------------

.include $ROOT/cells/thrum_core.spice

vdd vdd 0 {vdd}
ven en  0 {vdd}

* ------------------------------------------------------------------
* OTA open loop, outputs held through 1 GH
* ------------------------------------------------------------------
* the load is the hold network's 1.5 pF a side; vcmfb sits on vbn_ref
.param ibias_current = 20u
bib 0 ibias i = {ibias_current} * max(0, min(1, (v(vdd) - v(ibias)) / 0.2))
rib ibias 0 10meg
xbias ibias en vbp vbpc vbnc vbn vbn_ref vdd 0 thrum_bias
xota  inp inn outp outn vbn_ref vbp vbpc vbnc vbn vdd 0 thrum_ota
vip inp 0 dc 0.5 ac 0.5
vin inn 0 dc 0.5 ac -0.5
lop outp vop 1e9
lon outn von 1e9
vop vop 0 0.8
von von 0 0.8
clp outp 0 1.5p
cln outn 0 1.5p

.control
set num_threads=1
let worst = 1000
let centre = -1000
let levels = vector(3)
let levels[0] = 0.55
let levels[1] = 0.8
let levels[2] = 1.05
let index = 0
while index < 3
  let level = levels[index]
  alter vop dc = $&level
  alter von dc = $&level
  ac dec 20 1k 1g
  let gain = db(v(outp) - v(outn))
  let a0 = -1000
  meas ac a0 find gain at=1k
  if a0 < -100
    echo "error: no gain read at $&level V"
    quit 1
  end
  echo "gain at $&level V: $&a0 dB"
  if a0 < worst
    let worst = a0
  end
  if index = 1
    let centre = a0
  end
  let index = index + 1
end
echo "gain_min_db = $&worst"
echo "gain_centre_db = $&centre"
.endc
.end
