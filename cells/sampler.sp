.include cells/cdac.sp

.subckt sampler vinp vinn top_p top_n track_h track_l top_on
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ up_dummy dn_dummy vrefp vrefn vdd vss

* TOP-PLATE SWITCH AND ARRAYS
xtop top_p top_n top_on vrefp vdd vss topsw
xdacp top_p botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botpd cdac
xdacn top_n botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 botnd cdac

* BOOTSTRAPPED GATES
xboothp vinp boothp track_h vdd vss bootgate $ MSB leg, P side
xbootlp vinp bootlp track_l vdd vss bootgate $ other ten legs, P side
xboothn vinn boothn track_h vdd vss bootgate
xbootln vinn bootln track_l vdd vss bootgate

* P-SIDE DRIVERS
xdrvp9 botp9 vinp boothp up9 dn9 vrefp vrefn vdd vss capdrv units=512
xdrvp8 botp8 vinp bootlp up8 dn8 vrefp vrefn vdd vss capdrv units=256
xdrvp7 botp7 vinp bootlp up7 dn7 vrefp vrefn vdd vss capdrv units=128
xdrvp6 botp6 vinp bootlp up6 dn6 vrefp vrefn vdd vss capdrv units=64
xdrvp5 botp5 vinp bootlp up5 dn5 vrefp vrefn vdd vss capdrv units=32
xdrvp4 botp4 vinp bootlp up4 dn4 vrefp vrefn vdd vss capdrv units=16
xdrvp3 botp3 vinp bootlp up3 dn3 vrefp vrefn vdd vss capdrv units=8
xdrvp2 botp2 vinp bootlp up2 dn2 vrefp vrefn vdd vss capdrv units=4
xdrvp1 botp1 vinp bootlp up1 dn1 vrefp vrefn vdd vss capdrv units=2
xdrvp0 botp0 vinp bootlp up0 dn0 vrefp vrefn vdd vss capdrv units=1
xdrvpd botpd vinp bootlp up_dummy dn_dummy vrefp vrefn vdd vss capdrv units=1

* N-SIDE DRIVERS
* The N side always takes the opposite reference, so its up and dn are swapped.
xdrvn9 botn9 vinn boothn dn9 up9 vrefp vrefn vdd vss capdrv units=512
xdrvn8 botn8 vinn bootln dn8 up8 vrefp vrefn vdd vss capdrv units=256
xdrvn7 botn7 vinn bootln dn7 up7 vrefp vrefn vdd vss capdrv units=128
xdrvn6 botn6 vinn bootln dn6 up6 vrefp vrefn vdd vss capdrv units=64
xdrvn5 botn5 vinn bootln dn5 up5 vrefp vrefn vdd vss capdrv units=32
xdrvn4 botn4 vinn bootln dn4 up4 vrefp vrefn vdd vss capdrv units=16
xdrvn3 botn3 vinn bootln dn3 up3 vrefp vrefn vdd vss capdrv units=8
xdrvn2 botn2 vinn bootln dn2 up2 vrefp vrefn vdd vss capdrv units=4
xdrvn1 botn1 vinn bootln dn1 up1 vrefp vrefn vdd vss capdrv units=2
xdrvn0 botn0 vinn bootln dn0 up0 vrefp vrefn vdd vss capdrv units=1
xdrvnd botnd vinn bootln dn_dummy up_dummy vrefp vrefn vdd vss capdrv units=1

* WIRE ESTIMATES
cwboothp boothp vss 1f
cwbootlp bootlp vss 1f
cwboothn boothn vss 1f
cwbootln bootln vss 1f
.ends sampler
