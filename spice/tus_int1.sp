.subckt tus_int1 up un i2p i2n outp outn vcm trp trn ib phi1 phi1b phi2 phi2b avdd vss
* OTA AND C_INT
* gp is the virtual ground fed back from outp, gn from outn
xota gn gp outp outn cmfb vbref trp trn ib avdd vss tus_ota
xcmfb outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b avdd vss tus_cmfb
XC1_intp gp outp cap_cmim w=5.6u l=5.6u m=137   $ C_int1 = 137 Cu: f_s*g1/w_p after scaling
XC1_intn gn outn cap_cmim w=5.6u l=5.6u m=137
* INPUT BRANCH
* crossed (p side from un) for +u: 2 s1/k1 = 0.1738
xs1p un a1p phi1 phi1b avdd vss tus_tg
xs2p vcm a1p phi2 phi2b avdd vss tus_tg
XC1_inp rp a1p cap_cmim w=5.6u l=5.6u m=24      $ 24/137 = 0.1752: input branch, twice the termination
xs1n up a1n phi1 phi1b avdd vss tus_tg
xs2n vcm a1n phi2 phi2b avdd vss tus_tg
XC1_inn rn a1n cap_cmim w=5.6u l=5.6u m=24
* DAMPING
* delay-free: own output onto the virtual ground in phi1, discharged in phi2: 1/k1 = 0.1170
xs3p outp a2p phi1 phi1b avdd vss tus_tg
xs4p vcm a2p phi2 phi2b avdd vss tus_tg
XC1_dampp rp a2p cap_cmim w=5.6u l=5.6u m=16    $ 16/137 = 0.1168: source termination
xs3n outn a2n phi1 phi1b avdd vss tus_tg
xs4n vcm a2n phi2 phi2b avdd vss tus_tg
XC1_dampn rn a2n cap_cmim w=5.6u l=5.6u m=16
* COUPLING FROM I2
* uncrossed for -i2, read in phi1 while INT2 holds: s1/(s2 k1) = 0.1316
xs5p i2p a3p phi1 phi1b avdd vss tus_tg
xs6p vcm a3p phi2 phi2b avdd vss tus_tg
XC1_i2p rp a3p cap_cmim w=5.6u l=5.6u m=18      $ 18/137 = 0.1314: -I2 into the V1 node
xs5n i2n a3n phi1 phi1b avdd vss tus_tg
xs6n vcm a3n phi2 phi2b avdd vss tus_tg
XC1_i2n rn a3n cap_cmim w=5.6u l=5.6u m=18
* SHARED RIGHT PLATES
* virtual ground in phi1, vcm in phi2
xs7p rp gp phi1 phi1b avdd vss tus_tg
xs8p rp vcm phi2 phi2b avdd vss tus_tg
xs7n rn gn phi1 phi1b avdd vss tus_tg
xs8n rn vcm phi2 phi2b avdd vss tus_tg
.ends tus_int1
