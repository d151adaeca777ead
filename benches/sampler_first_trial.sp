* DRIVERS AT THE FIRST TRIAL
* d9 = +1 and every other bit -1 from ttrial to the next track.
xbup9 s_trial up9 vdd 0 digbuf
xbdn9 s_low dn9 vdd 0 digbuf
xbup8 s_held up8 vdd 0 digbuf
xbdn8 s_trial dn8 vdd 0 digbuf
xbup7 s_low up7 vdd 0 digbuf
xbdn7 s_rest dn7 vdd 0 digbuf
xbup6 s_low up6 vdd 0 digbuf
xbdn6 s_rest dn6 vdd 0 digbuf
xbup5 s_low up5 vdd 0 digbuf
xbdn5 s_rest dn5 vdd 0 digbuf
xbup4 s_low up4 vdd 0 digbuf
xbdn4 s_rest dn4 vdd 0 digbuf
xbup3 s_low up3 vdd 0 digbuf
xbdn3 s_rest dn3 vdd 0 digbuf
xbup2 s_low up2 vdd 0 digbuf
xbdn2 s_rest dn2 vdd 0 digbuf
xbup1 s_low up1 vdd 0 digbuf
xbdn1 s_rest dn1 vdd 0 digbuf
xbup0 s_low up0 vdd 0 digbuf
xbdn0 s_rest dn0 vdd 0 digbuf
xbupd s_low up_dummy vdd 0 digbuf
xbdnd s_rest dn_dummy vdd 0 digbuf
