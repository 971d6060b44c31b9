* ---------------------------------------------------------------------------
* clockgen.spice - non-overlapping switch phases from the clock pin
* ---------------------------------------------------------------------------

.subckt clockgen clk phi1 phi1b phi1e phi1eb phi1r phi1rb phi2 phi2b gap_hold gap_trackb vdd vss

* ---------------------------------------------------------------------------
* Clock input
* ---------------------------------------------------------------------------

* input inverter
xinp    clock_n   clk       vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; threshold near mid-supply
xinn    clock_n   clk       vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small pin load

* true clock
xckp    clock_p   clock_n   vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives two nor inputs
xckn    clock_p   clock_n   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two nor inputs

* ---------------------------------------------------------------------------
* Cross-coupled nor pair
* ---------------------------------------------------------------------------

* One input of each nor is the clock, so the pair holds no state of its own and
* comes up from the pin level while the supply ramps.

* track = nor(clock_n, hold_fb)
xtrp1   track_mid clock_n   vdd       vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair against one nmos
xtrp2   track     hold_fb   track_mid vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair against one nmos
xtrn1   track     clock_n   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive
xtrn2   track     hold_fb   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive

* hold = nor(clock_p, track_fb)
xhop1   hold_mid  clock_p   vdd       vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair against one nmos
xhop2   hold      track_fb  hold_mid  vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair against one nmos
xhon1   hold      clock_p   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive
xhon2   hold      track_fb  vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive

* ---------------------------------------------------------------------------
* Early phase phi1e
* ---------------------------------------------------------------------------

xtbp    track_n   track     vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fans out to two gates
xtbn    track_n   track     vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fans out to two gates
xtcp    early     track_n   vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the delay of phi1
xtcn    early     track_n   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the delay of phi1

* settle delay after phi1r
xsdp    reset_r   phi1r     vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the delay resistor
xsdn    reset_r   phi1r     vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the delay resistor
xsdr    reset_r   reset_c   vss       rppd w=0.5u l=78u b=0                                                   ; 40 kohm, 4 ns from phi1r to phi1e at tt
xsdc    reset_c   vss       cap_cmim  w=8.2u l=8.2u                                                           ; 100 fF
xsep    reset_s   reset_c   vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold near mid-supply
xsen    reset_s   reset_c   vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold near mid-supply
xsfp    reset_done reset_s  vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one nand input
xsfn    reset_done reset_s  vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one nand input

* gate_n = nand(track, ramp_s, reset_done)
* S2 closes only once phi1r has been low for the delay above, so S5 and S2
* never join vcm to vr. The ramp input keeps phi1e low at the start of track,
* while reset_done still holds its level from the last hold.
xgap    gate_n    track     vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls up alone when track falls
xgbp    gate_n    ramp_s    vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum logic drive
xgcp    gate_n    reset_done vdd      vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum logic drive
xgan    gate_n    track     gate_m1   vss  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series triple against one pmos
xgbn    gate_m1   ramp_s    gate_m2   vss  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series triple against one pmos
xgcn    gate_m2   reset_done vss      vss  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series triple against one pmos

* drivers
xtep    phi1e     gate_n    vdd       vdd  sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; s2 gate and wire
xten    phi1e     gate_n    vss       vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; s2 gate and wire
xtdp    gate_d    gate_n    vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement lags one stage
xtdn    gate_d    gate_n    vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement lags one stage
xtfp    phi1eb    gate_d    vdd       vdd  sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; dummy gate and wire
xtfn    phi1eb    gate_d    vss       vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; dummy gate and wire

* ---------------------------------------------------------------------------
* Main phase phi1, delayed from track
* ---------------------------------------------------------------------------

* rc delay
xm1p    main_r    early     vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the delay resistor
xm1n    main_r    early     vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the delay resistor
xm1r    main_r    main_c    vss       rppd w=0.5u l=78u b=0                                                   ; 40 kohm, 4 ns from track to phi1 at tt
xm1c    main_c    vss       cap_cmim  w=8.2u l=8.2u                                                           ; 100 fF
xm2p    main      main_c    vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; threshold near mid-supply
xm2n    main      main_c    vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold near mid-supply

* drivers
xm3p    main_n    main      vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fans out to two drivers
xm3n    main_n    main      vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fans out to two drivers
xm4p    phi1      main_n    vdd       vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; input switch, s4 and wire
xm4n    phi1      main_n    vss       vss  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; input switch, s4 and wire
xm5p    main_d    main_n    vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; complement lags one stage
xm5n    main_d    main_n    vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement lags one stage
xm6p    phi1b     main_d    vdd       vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; input switch, s4 and wire
xm6n    phi1b     main_d    vss       vss  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; input switch, s4 and wire

* feedback to the hold nor
* It is taken from phi1b, which switches one stage after phi1, so that the gap
* covers both gates of each transmission gate.
xf1p    track_r   phi1b     vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the delay resistor
xf1n    track_r   phi1b     vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the delay resistor
xf1r    track_r   track_c   vss       rppd w=0.5u l=65u b=0                                                   ; 33 kohm, 4 ns from phi1 to phi2 at tt
xf1c    track_c   vss       cap_cmim  w=8.2u l=8.2u                                                           ; 100 fF
xf2p    track_s   track_c   vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold near mid-supply
xf2n    track_s   track_c   vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold near mid-supply
xf3p    track_fb  track_s   vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives one nor input
xf3n    track_fb  track_s   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one nor input

* ---------------------------------------------------------------------------
* Hold phase phi2
* ---------------------------------------------------------------------------

xh1p    hold_n    hold      vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fans out to two drivers
xh1n    hold_n    hold      vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fans out to two drivers
xh2p    phi2      hold_n    vdd       vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; s3 nmos and wire
xh2n    phi2      hold_n    vss       vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; s3 nmos and wire
xh3p    hold_d    hold_n    vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; complement lags one stage
xh3n    hold_d    hold_n    vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement lags one stage
xh4p    phi2b     hold_d    vdd       vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; s3 pmos and wire
xh4n    phi2b     hold_d    vss       vss  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; s3 pmos and wire

* feedback to the track nor, from phi2b for the same reason
xg1p    hold_r    phi2b     vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the delay resistor
xg1n    hold_r    phi2b     vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the delay resistor
xg1r    hold_r    hold_c    vss       rppd w=0.5u l=65u b=0                                                   ; 33 kohm, 4 ns from phi2 to phi1e at tt
xg1c    hold_c    vss       cap_cmim  w=8.2u l=8.2u                                                           ; 100 fF
xg2p    hold_s    hold_c    vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; threshold near mid-supply
xg2n    hold_s    hold_c    vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold near mid-supply
xg3p    hold_fb   hold_s    vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives one nor input
xg3n    hold_fb   hold_s    vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one nor input

* ---------------------------------------------------------------------------
* Reset pulse phi1r
* ---------------------------------------------------------------------------

* delay ramp
* It charges through the resistor and is cleared at once when track falls, so
* each pulse starts from an empty capacitor.
xr1p    ramp_r    track_n   vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small against the resistor
xr1r    ramp_r    ramp      vss       rppd w=0.5u l=49u b=15                                                  ; 400 kohm
xr1n    ramp      track_n   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the ramp within a few ns
xr1c    ramp      vss       cap_cmim  w=15.3u l=15.3u                                                         ; 350 fF, 100 ns with the resistor

* Long channels keep the crossbar current small on the slow ramp.
xr2p    ramp_n    ramp      vdd       vdd  sg13_hv_pmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; low crossbar current
xr2n    ramp_n    ramp      vss       vss  sg13_hv_nmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low crossbar current
xr3p    ramp_s    ramp_n    vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sharpens the edge
xr3n    ramp_s    ramp_n    vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sharpens the edge
xr4p    ramp_b    ramp_s    vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one nand input
xr4n    ramp_b    ramp_s    vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one nand input

* pulse_n = nand(track, ramp_b)
xp1p    pulse_n   track     vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum logic drive
xp2p    pulse_n   ramp_b    vdd       vdd  sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum logic drive
xp1n    pulse_n   track     pulse_mid vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair against one pmos
xp2n    pulse_mid ramp_b    vss       vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair against one pmos

* drivers
xp3p    phi1r     pulse_n   vdd       vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; s5 nmos and wire
xp3n    phi1r     pulse_n   vss       vss  sg13_hv_nmos w=3u   l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; s5 nmos and wire
xp4p    phi1rb    phi1r     vdd       vdd  sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the VR follower's sample switch
xp4n    phi1rb    phi1r     vss       vss  sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the VR follower's sample switch

* ---------------------------------------------------------------------------
* Gap phases for the bottom-plate clamps
* ---------------------------------------------------------------------------

* gap_hold = nor(phi1, phi2, clock_p)
xhg1p   hold_g1   phi1      vdd       vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series triple against one nmos
xhg2p   hold_g2   phi2      hold_g1   vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series triple against one nmos
xhg3p   gap_hold  clock_p   hold_g2   vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series triple against one nmos
xhg1n   gap_hold  phi1      vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive
xhg2n   gap_hold  phi2      vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive
xhg3n   gap_hold  clock_p   vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive

* gap_trackb = or(phi1, phi2, clock_n)
xtg1p   track_g1    phi1        vdd       vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series triple against one nmos
xtg2p   track_g2    phi2        track_g1  vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series triple against one nmos
xtg3p   gap_track_n clock_n     track_g2  vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; series triple against one nmos
xtg1n   gap_track_n phi1        vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive
xtg2n   gap_track_n phi2        vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive
xtg3n   gap_track_n clock_n     vss       vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum logic drive
xtg4p   gap_trackb  gap_track_n vdd       vdd  sg13_hv_pmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; clamp pmos gate and wire
xtg4n   gap_trackb  gap_track_n vss       vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clamp pmos gate and wire

* ---------------------------------------------------------------------------
* Output wire loads
* ---------------------------------------------------------------------------

xw1     phi1      vss       cparasitic c=20f
xw2     phi1b     vss       cparasitic c=20f
xw3     phi1e     vss       cparasitic c=20f
xw4     phi1eb    vss       cparasitic c=20f
xw5     phi1r     vss       cparasitic c=20f
xw6     phi1rb    vss       cparasitic c=20f
xw7     phi2      vss       cparasitic c=20f
xw8     phi2b     vss       cparasitic c=20f
xw9     gap_hold  vss       cparasitic c=20f
xw10    gap_trackb vss      cparasitic c=20f

.ends clockgen
