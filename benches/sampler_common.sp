* The including deck sets wide (1 for the 1.6 Vpp range, 0 for 0.8 Vpp), drives
* vinp and vinn, and buffers the drivers' up and dn signals.
.include cells/sampler.sp

* TIMING
* One conversion every 2 us from t0. The top plates open at 500 ns, the legs at
* 562.5 ns, and the drivers take the first trial from 625 ns to the next track.
.param tconv=2u t0=250n edge=0.5n
.param topen=500n tlegs=562.5n ttrial=625n

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
crefn vrefn 0 1n

* CONTROL WAVEFORMS
vtop_on s_on 0 pulse(0 {vdd} {t0} {edge} {edge} {topen-edge} {tconv})
vtrack_h s_trackh 0 pulse(0 {vdd} {t0} {edge} {edge} {tlegs-edge} {tconv})
vtrack_l s_trackl 0 pulse(0 {vdd*(1-wide)} {t0} {edge} {edge} {tlegs-edge} {tconv})
vtrial s_trial 0 pulse(0 {vdd} {t0+ttrial} {edge} {edge} {tconv-ttrial-edge} {tconv})
vheld s_held 0 pulse(0 {vdd*wide} {t0} {edge} {edge} {ttrial-edge} {tconv})
vrest s_rest 0 pulse({vdd*wide} {vdd} {t0+ttrial} {edge} {edge} {tconv-ttrial-edge} {tconv})
vlow s_low 0 0

* LOGIC BUFFERS
xbon s_on top_on vdd 0 digbuf
xbtrackh s_trackh track_h vdd 0 digbuf
xbtrackl s_trackl track_l vdd 0 digbuf

* SAMPLING NETWORK
xs vinp vinn top_p top_n track_h track_l top_on
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ up_dummy dn_dummy vrefp vrefn vdd 0 sampler
