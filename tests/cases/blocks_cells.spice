* Stand-in sampler and cdac with known values

* Bottom switches of 1000 to 100 ohm at VCM, rising by 1 % for each 10 mV of input above it,
* and a 50 ohm top switch. The top plate has 30 fF to ground. The switches are resistors
* set by their gates, because ngspice's own switch does not hold its state in AC.
.subckt sampler VIN VCM TOP B7 B6 B5 B4 B3 B2 B1 B0 BD TOP_ON TOP_ONB BOT_ON BOT_ONB VDDA VSS
Rb7 VIN B7 r={V(BOT_ON, VSS) > 0.5 ? 1000 * (1 + V(VIN, VCM)) : 1e13}
Rb6 VIN B6 r={V(BOT_ON, VSS) > 0.5 ? 800 * (1 + V(VIN, VCM)) : 1e13}
Rb5 VIN B5 r={V(BOT_ON, VSS) > 0.5 ? 600 * (1 + V(VIN, VCM)) : 1e13}
Rb4 VIN B4 r={V(BOT_ON, VSS) > 0.5 ? 500 * (1 + V(VIN, VCM)) : 1e13}
Rb3 VIN B3 r={V(BOT_ON, VSS) > 0.5 ? 400 * (1 + V(VIN, VCM)) : 1e13}
Rb2 VIN B2 r={V(BOT_ON, VSS) > 0.5 ? 300 * (1 + V(VIN, VCM)) : 1e13}
Rb1 VIN B1 r={V(BOT_ON, VSS) > 0.5 ? 200 * (1 + V(VIN, VCM)) : 1e13}
Rb0 VIN B0 r={V(BOT_ON, VSS) > 0.5 ? 150 * (1 + V(VIN, VCM)) : 1e13}
Rbd VIN BD r={V(BOT_ON, VSS) > 0.5 ? 100 * (1 + V(VIN, VCM)) : 1e13}
Rt VCM TOP r={V(TOP_ON, VSS) > 0.5 ? 50 : 1e13}
Ctop TOP VSS 30f
.ends sampler

* Each group has a p and an n capacitor, chosen by DD, which is tied low on the p array and
* high on the n array. The p values fall from group 7 to the dummy and the n values rise.
.subckt cdac TOP B7 B6 B5 B4 B3 B2 B1 B0 BD D7 D6 D5 D4 D3 D2 D1 D0 DD DRV_EN DRV_ENB VREFP VREFN VDDA VSS
xgroup7 TOP B7 D7 DD DRV_EN VREFP VREFN VDDA VSS group cp=400f cn=25f
xgroup6 TOP B6 D6 DD DRV_EN VREFP VREFN VDDA VSS group cp=230f cn=40f
xgroup5 TOP B5 D5 DD DRV_EN VREFP VREFN VDDA VSS group cp=170f cn=60f
xgroup4 TOP B4 D4 DD DRV_EN VREFP VREFN VDDA VSS group cp=110f cn=90f
xgroup3 TOP B3 D3 DD DRV_EN VREFP VREFN VDDA VSS group cp=70f cn=130f
xgroup2 TOP B2 D2 DD DRV_EN VREFP VREFN VDDA VSS group cp=50f cn=190f
xgroup1 TOP B1 D1 DD DRV_EN VREFP VREFN VDDA VSS group cp=30f cn=290f
xgroup0 TOP B0 D0 DD DRV_EN VREFP VREFN VDDA VSS group cp=20f cn=370f
xgroupd TOP BD DD DD DRV_EN VREFP VREFN VDDA VSS group cp=15f cn=440f
.ends cdac

* The driver puts B at VREFP for D high and at VREFN for D low, while DRV_EN is high.
.subckt group TOP B D DD DRV_EN VREFP VREFN VDDA VSS cp=1f cn=1f
Cp TOP xp {cp}
Rp xp B r={V(VDDA, DD) > 0.5 ? 0.01 : 1e13}
Cn TOP xn {cn}
Rn xn B r={V(DD, VSS) > 0.5 ? 0.01 : 1e13}
Bdrive level VSS v={V(D, VSS) > 0.5 ? V(VREFP) : V(VREFN)}
Re B level r={V(DRV_EN, VSS) > 0.5 ? 0.01 : 1e13}
.ends group
