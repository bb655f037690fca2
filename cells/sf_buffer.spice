* sf_buffer: NMOS source follower from the tank node dl into 50 ohm through a coupling capacitor.
* Ports: dl rfout vbsf vdd vss
.subckt sf_buffer dl rfout vbsf vdd vss
* Msf: 96 um in 24 fingers of 4 um. At 5 mA its gm (about 60 mS) against the body effect
* (bulk at vss) gives a gain near 0.6 into 50 ohm; wider adds gate capacitance at dl.
XMsf vdd dl so vss sg13_lv_nmos w=96u l=0.13u ng=24
* Mtail: 80 um at 0.26 um, 16 fingers; 5.0 mA at vbsf from bias_dac. L of twice minimum for
* output resistance and matching to its diode; keeps Vds(sat) near 0.15 V for headroom at so.
XMtail so vbsf vss vss sg13_lv_nmos w=80u l=0.26u ng=16
* Cout: 2.0 pF MIM (36.3 um square, 1.52 fF/um^2): 14.5 ohm of reactance at 5.5 GHz against 50 ohm.
XCout so rfout cap_cmim w=36.3u l=36.3u
.ends sf_buffer
