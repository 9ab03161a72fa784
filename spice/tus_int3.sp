.subckt tus_int3 i2p i2n outp outn vcm ib phi1 phi1b phi2 phi2b avdd vss
* OTA AND C_INT
xota gn gp outp outn cmfb vbref trp trn ib avdd vss tus_ota
xcmfb outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b avdd vss tus_cmfb
XC3_intp gp outp cap_cmim w=5.6u l=5.6u m=102   $ C_int3 = 102 Cu: f_s*g3/w_p after scaling
XC3_intn gn outn cap_cmim w=5.6u l=5.6u m=102
* COUPLING FROM I2
* crossed for +i2, read in phi1: 1/(s2 k3) = 0.1771
xs1p i2n a1p phi1 phi1b avdd vss tus_tg
xs2p vcm a1p phi2 phi2b avdd vss tus_tg
XC3_i2p rp a1p cap_cmim w=5.6u l=5.6u m=18      $ 18/102 = 0.1765: +I2 into V3
xs1n i2p a1n phi1 phi1b avdd vss tus_tg
xs2n vcm a1n phi2 phi2b avdd vss tus_tg
XC3_i2n rn a1n cap_cmim w=5.6u l=5.6u m=18
* DAMPING
* delayed: samples outn (crossed) in phi2, vcm in phi1 -> -v3[n-1]: 1/k3 = 0.1170
xs3p outn a2p phi2 phi2b avdd vss tus_tg
xs4p vcm a2p phi1 phi1b avdd vss tus_tg
XC3_dampp rp a2p cap_cmim w=5.6u l=5.6u m=12    $ 12/102 = 0.1176: load termination, one period late
xs3n outp a2n phi2 phi2b avdd vss tus_tg
xs4n vcm a2n phi1 phi1b avdd vss tus_tg
XC3_dampn rn a2n cap_cmim w=5.6u l=5.6u m=12
* SHARED RIGHT PLATES
* virtual ground in phi1, vcm in phi2
xs7p rp gp phi1 phi1b avdd vss tus_tg
xs8p rp vcm phi2 phi2b avdd vss tus_tg
xs7n rn gn phi1 phi1b avdd vss tus_tg
xs8n rn vcm phi2 phi2b avdd vss tus_tg
.ends tus_int3
