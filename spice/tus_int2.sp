.subckt tus_int2 v1p v1n v3p v3n outp outn vcm ib phi1 phi1b phi2 phi2b avdd vss
* OTA AND C_INT
xota gn gp outp outn cmfb vbref trp trn ib avdd vss tus_ota
xcmfb outp outn vcm vbref cmfb phi2 phi2b phi1 phi1b avdd vss tus_cmfb
XC2_intp gp outp cap_cmim w=5.6u l=5.6u m=141   $ C_int2 = 141 Cu: f_s*g2/w_p after scaling
XC2_intn gn outn cap_cmim w=5.6u l=5.6u m=141
* COUPLING FROM V1
* crossed for +v1: s2/(s1 k2) = 0.1138
xs1p v1n a1p phi2 phi2b avdd vss tus_tg
xs2p vcm a1p phi1 phi1b avdd vss tus_tg
XC2_v1p rp a1p cap_cmim w=5.6u l=5.6u m=16      $ 16/141 = 0.1135: +V1 into I2
xs1n v1p a1n phi2 phi2b avdd vss tus_tg
xs2n vcm a1n phi1 phi1b avdd vss tus_tg
XC2_v1n rn a1n cap_cmim w=5.6u l=5.6u m=16
* COUPLING FROM V3
* uncrossed for -v3: s2/k2 = 0.0845
xs3p v3p a2p phi2 phi2b avdd vss tus_tg
xs4p vcm a2p phi1 phi1b avdd vss tus_tg
XC2_v3p rp a2p cap_cmim w=5.6u l=5.6u m=12      $ 12/141 = 0.0851: -V3 into I2 (smallest switched cap, 0.58 pF)
xs3n v3n a2n phi2 phi2b avdd vss tus_tg
xs4n vcm a2n phi1 phi1b avdd vss tus_tg
XC2_v3n rn a2n cap_cmim w=5.6u l=5.6u m=12
* SHARED RIGHT PLATES
* virtual ground in phi2, vcm in phi1
xs7p rp gp phi2 phi2b avdd vss tus_tg
xs8p rp vcm phi1 phi1b avdd vss tus_tg
xs7n rn gn phi2 phi2b avdd vss tus_tg
xs8n rn vcm phi1 phi1b avdd vss tus_tg
.ends tus_int2
