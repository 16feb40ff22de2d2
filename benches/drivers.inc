* Core bench clock and code drivers

* Drive inverter with the fingers of a kit inv_4 and the junction areas of the kit's layout.
* Each device is one finger with m=4 and mult=4, so it keeps the finger's model and the spread
* of four fingers' mismatch but is evaluated once. A single 2.6 um device with nf=4 is not the
* same device, because the kit scales the corner shift of the threshold by the device's width,
* there the whole 2.6 um.
.subckt drive_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 as=0.128375 pd=0.92 ps=1.37 m=4 mult=4
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 as=0.1975 pd=1.27 ps=1.895 m=4 mult=4
.ends drive_inv

* bench source through 50 ohm, then the complement and the signal
.subckt drive src out outb vdd vss
xr src in sky130_fd_pr__res_generic_po w=2 l=2
xib in outb vdd vss drive_inv
xi outb out vdd vss drive_inv
.ends drive
