* ------------------------------------------------------------------
* thrum_core.spice
* OTA with its common-mode feedback, the drawn cell
* ------------------------------------------------------------------

* vcmfb is the CMFB output and vcmfb_in the sinks' control gate; the level
* above joins them, and a bench can break the common-mode loop between them
.subckt thrum_core inp inn outp outn vcmfb vcmfb_in vcm vbn_ref vbp vbpc vbnc vbn p1 p1b p2 p2b run vdd vss
xota inp inn outp outn vcmfb_in vbp vbpc vbnc vbn vdd vss thrum_ota
xcmfb outp outn vcmfb vcm vbn_ref p1 p1b p2 p2b run vdd vss thrum_cmfb
.ends
