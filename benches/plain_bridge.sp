gustharvest comparison: a plain full bridge of the IP's four diodes from zero charge
.param voc=1.2
.param freq=200 cp=40n
.param ipeak={voc*2*3.14159265*freq*cp}

* the same transducer as the cold start
itransducer VN VP sin(0 {ipeak} {freq})
cpiezo VP VN {cp}
rpiezo VP VN 100meg

* D1 to D4 as the bridge draws them, wired as a full bridge with no mode switch and no link
xd1 0 0 VP 0 sg13_hv_nmos w=1350u l=0.45u ng=150 m=1
xd2 VS VS VP VS sg13_hv_pmos w=1200u l=0.4u ng=120 m=1
xd3 VN VN 0 VN sg13_hv_pmos w=1200u l=0.4u ng=120 m=1
xd4 VS VS VN VS sg13_hv_pmos w=1200u l=0.4u ng=120 m=1
cstore VS 0 470n

.option method=gear reltol=1e-4
.control
save v(vs)
tran 20u 1.2 0 20u uic
meas tran plain_bridge_vs_v max v(vs)
echo "plain_bridge_vs_v = $&plain_bridge_vs_v"
.endc
.end
