Booster device stress with the limiter holding the storage node
.param vamp=1.5 fgen=100
.csparam fgen={fgen}

* A tight truncation tolerance and a 1 TOhm shunt on every node keep the PSP devices from
* stopping on a timestep error when the stacks switch near a zero crossing.

* GENERATOR
* The coil floats, so one source with its 1 kOhm sits between the pins and the booster's
* clamps set the common mode. The 100 MOhm only gives the solver a DC path.
Vgen gsrc GENN dc 0 sin(0 {vamp} {fgen})
Rgen gsrc GENP 1k
Rfloat GENN 0 100Meg
Cpadp GENP 0 5p
Cpadn GENN 0 5p

* FLYING CAPACITORS
Ra1 CA1T a1 0.1
Ca1 a1 GENN 1u
Ra2 CA2T a2 0.1
Ca2 a2 CA2B 1u
Ra3 CA3T a3 0.1
Ca3 a3 CA3B 1u
Ra4 CA4T a4 0.1
Ca4 a4 CA4B 1u
Rb1 CB1T b1 0.1
Cb1 b1 GENP 1u
Rb2 CB2T b2 0.1
Cb2 b2 CB2B 1u
Rb3 CB3T b3 0.1
Cb3 b3 CB3B 1u
Rb4 CB4T b4 0.1
Cb4 b4 CB4B 1u

* STORAGE AND MACRO LOAD
Rstore VSTORE s1 0.1
Cstore s1 0 470n
Cload VSTORE 0 10p
Iload VSTORE 0 1u
.ic v(s1)=3.3 v(VSTORE)=3.3

* REFERENCE
Vref vrefsrc 0 {vref}
Rref vrefsrc VREF 10k

Xbooster GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T VSTORE 0 booster
Xlimiter VSTORE VREF 0 limiter

.control
let period = 1/fgen
let tmax = period/200
let tstop = 10*period
tran $&tmax $&tstop 0 $&tmax uic
let points = length(time)

* STORAGE NODE OVER THE LAST FOUR CYCLES
let window = time ge (tstop - 4*period)
let vstore_max = vecmax(v(vstore)*window)
let vstore_min = vecmin(v(vstore)*window + 100*(1 - window))
echo "vstore_max = $&vstore_max"
echo "vstore_min = $&vstore_min"

* NODE FLOOR
let vmin = 100
foreach node genp genn ca1t ca2b ca2t ca3b ca3t ca4b ca4t cb1t cb2b cb2t cb3b cb3t cb4b cb4t vstore xbooster.charge_a xbooster.charge_b xbooster.gate_a xbooster.gate_b xbooster.lower_a xbooster.lower_b xbooster.mid_a xbooster.mid_b xbooster.out_a xbooster.out_b xbooster.series_a xbooster.series_b xbooster.upper_a xbooster.upper_b xbooster.xcompa.sense xbooster.xcompb.sense xbooster.xdiodea.sense xbooster.xdiodeb.sense 
  let vnode = vecmin(v($node))
  if vnode < vmin
    let vmin = vnode
  end
end
echo "vmin_v = $&vmin"

* DEVICE STRESS
* Every terminal pair (gate-drain, gate-source, drain-source, drain-body, source-body,
* gate-body) of every booster device, each node pair listed once, over the last four cycles.
* Devices (internal nets of the booster and its comparators):
* XMCLAMPA           D GENN      G GENP      S VSS       B VSS
* XMBOTA2            D CA2B      G GENP      S GENN      B VSS
* XMBOTA3            D CA3B      G GENP      S GENN      B VSS
* XMBOTA4            D CA4B      G GENP      S GENN      B VSS
* XMCHGA1            D GENP      G GATE_A    S CA1T      B CA1T
* XMCHGA2            D GENP      G GATE_A    S CA2T      B CA2T
* XMCHGA3            D GENP      G GATE_A    S CA3T      B CA3T
* XMCHGA4L           D GENP      G GATE_A    S MID_A     B MID_A
* XMCHGA4U           D MID_A     G UPPER_A   S CA4T      B CA4T
* XMMIDA             D MID_A     G GENP      S CA2T      B CA2T
* XMGUPA             D UPPER_A   G CA2T      S CA4T      B CA4T
* XMGDNHA            D UPPER_A   G CA2T      S LOWER_A   B VSS
* XMGDNLA            D LOWER_A   G GENP      S GENN      B VSS
* XCOMPA.XM1         D XCOMPA.SENSE G XCOMPA.SENSE S CA1T      B CA1T
* XCOMPA.XM2         D CHARGE_A  G XCOMPA.SENSE S GENP      B GENP
* XCOMPA.XM3         D XCOMPA.SENSE G GENP      S VSS       B VSS
* XCOMPA.XM4         D CHARGE_A  G GENP      S VSS       B VSS
* XMCHOFFA           D CHARGE_A  G GENN      S VSS       B VSS
* XMGAUPA            D GATE_A    G CHARGE_A  S CA3T      B CA3T
* XMGADNA            D GATE_A    G CHARGE_A  S VSS       B VSS
* XMSERA1            D CA1T      G SERIES_A  S CA2B      B CA1T
* XMSERA2            D CA2T      G SERIES_A  S CA3B      B CA2T
* XMSERA3            D CA3T      G SERIES_A  S CA4B      B CA3T
* XMSPINA            D SERIES_A  G GENN      S GENP      B SERIES_A
* XMSOTHA            D SERIES_A  G GENN      S CB1T      B CB1T
* XMSHOLDA           D SERIES_A  G GENP      S CA1T      B CA1T
* XMSDNA             D SERIES_A  G GENN      S VSS       B VSS
* XMOUTA             D CA4T      G OUT_A     S VSTORE    B VSTORE
* XDIODEA.XM1        D XDIODEA.SENSE G XDIODEA.SENSE S CA4T      B CA4T
* XDIODEA.XM2        D OUT_A     G XDIODEA.SENSE S VSTORE    B VSTORE
* XDIODEA.XM3        D XDIODEA.SENSE G CA2B      S VSS       B VSS
* XDIODEA.XM4        D OUT_A     G CA2B      S VSS       B VSS
* XMCLAMPB           D GENP      G GENN      S VSS       B VSS
* XMBOTB2            D CB2B      G GENN      S GENP      B VSS
* XMBOTB3            D CB3B      G GENN      S GENP      B VSS
* XMBOTB4            D CB4B      G GENN      S GENP      B VSS
* XMCHGB1            D GENN      G GATE_B    S CB1T      B CB1T
* XMCHGB2            D GENN      G GATE_B    S CB2T      B CB2T
* XMCHGB3            D GENN      G GATE_B    S CB3T      B CB3T
* XMCHGB4L           D GENN      G GATE_B    S MID_B     B MID_B
* XMCHGB4U           D MID_B     G UPPER_B   S CB4T      B CB4T
* XMMIDB             D MID_B     G GENN      S CB2T      B CB2T
* XMGUPB             D UPPER_B   G CB2T      S CB4T      B CB4T
* XMGDNHB            D UPPER_B   G CB2T      S LOWER_B   B VSS
* XMGDNLB            D LOWER_B   G GENN      S GENP      B VSS
* XCOMPB.XM1         D XCOMPB.SENSE G XCOMPB.SENSE S CB1T      B CB1T
* XCOMPB.XM2         D CHARGE_B  G XCOMPB.SENSE S GENN      B GENN
* XCOMPB.XM3         D XCOMPB.SENSE G GENN      S VSS       B VSS
* XCOMPB.XM4         D CHARGE_B  G GENN      S VSS       B VSS
* XMCHOFFB           D CHARGE_B  G GENP      S VSS       B VSS
* XMGAUPB            D GATE_B    G CHARGE_B  S CB3T      B CB3T
* XMGADNB            D GATE_B    G CHARGE_B  S VSS       B VSS
* XMSERB1            D CB1T      G SERIES_B  S CB2B      B CB1T
* XMSERB2            D CB2T      G SERIES_B  S CB3B      B CB2T
* XMSERB3            D CB3T      G SERIES_B  S CB4B      B CB3T
* XMSPINB            D SERIES_B  G GENP      S GENN      B SERIES_B
* XMSOTHB            D SERIES_B  G GENP      S CA1T      B CA1T
* XMSHOLDB           D SERIES_B  G GENN      S CB1T      B CB1T
* XMSDNB             D SERIES_B  G GENP      S VSS       B VSS
* XMOUTB             D CB4T      G OUT_B     S VSTORE    B VSTORE
* XDIODEB.XM1        D XDIODEB.SENSE G XDIODEB.SENSE S CB4T      B CB4T
* XDIODEB.XM2        D OUT_B     G XDIODEB.SENSE S VSTORE    B VSTORE
* XDIODEB.XM3        D XDIODEB.SENSE G CB2B      S VSS       B VSS
* XDIODEB.XM4        D OUT_B     G CB2B      S VSS       B VSS
let pairmax = vector(131)
let pairmax[0] = vecmax(abs(v(ca2b))*window)
let pairmax[1] = vecmax(abs(v(ca2t))*window)
let pairmax[2] = vecmax(abs(v(ca3b))*window)
let pairmax[3] = vecmax(abs(v(ca4b))*window)
let pairmax[4] = vecmax(abs(v(cb2b))*window)
let pairmax[5] = vecmax(abs(v(cb2t))*window)
let pairmax[6] = vecmax(abs(v(cb3b))*window)
let pairmax[7] = vecmax(abs(v(cb4b))*window)
let pairmax[8] = vecmax(abs(v(genn))*window)
let pairmax[9] = vecmax(abs(v(genp))*window)
let pairmax[10] = vecmax(abs(v(xbooster.charge_a))*window)
let pairmax[11] = vecmax(abs(v(xbooster.charge_b))*window)
let pairmax[12] = vecmax(abs(v(xbooster.gate_a))*window)
let pairmax[13] = vecmax(abs(v(xbooster.gate_b))*window)
let pairmax[14] = vecmax(abs(v(xbooster.lower_a))*window)
let pairmax[15] = vecmax(abs(v(xbooster.lower_b))*window)
let pairmax[16] = vecmax(abs(v(xbooster.out_a))*window)
let pairmax[17] = vecmax(abs(v(xbooster.out_b))*window)
let pairmax[18] = vecmax(abs(v(xbooster.series_a))*window)
let pairmax[19] = vecmax(abs(v(xbooster.series_b))*window)
let pairmax[20] = vecmax(abs(v(xbooster.upper_a))*window)
let pairmax[21] = vecmax(abs(v(xbooster.upper_b))*window)
let pairmax[22] = vecmax(abs(v(xbooster.xcompa.sense))*window)
let pairmax[23] = vecmax(abs(v(xbooster.xcompb.sense))*window)
let pairmax[24] = vecmax(abs(v(xbooster.xdiodea.sense))*window)
let pairmax[25] = vecmax(abs(v(xbooster.xdiodeb.sense))*window)
let pairmax[26] = vecmax(abs(v(ca1t)-v(ca2b))*window)
let pairmax[27] = vecmax(abs(v(ca1t)-v(genp))*window)
let pairmax[28] = vecmax(abs(v(ca1t)-v(xbooster.gate_a))*window)
let pairmax[29] = vecmax(abs(v(ca1t)-v(xbooster.series_a))*window)
let pairmax[30] = vecmax(abs(v(ca1t)-v(xbooster.series_b))*window)
let pairmax[31] = vecmax(abs(v(ca1t)-v(xbooster.xcompa.sense))*window)
let pairmax[32] = vecmax(abs(v(ca2b)-v(genn))*window)
let pairmax[33] = vecmax(abs(v(ca2b)-v(genp))*window)
let pairmax[34] = vecmax(abs(v(ca2b)-v(xbooster.out_a))*window)
let pairmax[35] = vecmax(abs(v(ca2b)-v(xbooster.series_a))*window)
let pairmax[36] = vecmax(abs(v(ca2b)-v(xbooster.xdiodea.sense))*window)
let pairmax[37] = vecmax(abs(v(ca2t)-v(ca3b))*window)
let pairmax[38] = vecmax(abs(v(ca2t)-v(ca4t))*window)
let pairmax[39] = vecmax(abs(v(ca2t)-v(genp))*window)
let pairmax[40] = vecmax(abs(v(ca2t)-v(xbooster.gate_a))*window)
let pairmax[41] = vecmax(abs(v(ca2t)-v(xbooster.lower_a))*window)
let pairmax[42] = vecmax(abs(v(ca2t)-v(xbooster.mid_a))*window)
let pairmax[43] = vecmax(abs(v(ca2t)-v(xbooster.series_a))*window)
let pairmax[44] = vecmax(abs(v(ca2t)-v(xbooster.upper_a))*window)
let pairmax[45] = vecmax(abs(v(ca3b)-v(genn))*window)
let pairmax[46] = vecmax(abs(v(ca3b)-v(genp))*window)
let pairmax[47] = vecmax(abs(v(ca3b)-v(xbooster.series_a))*window)
let pairmax[48] = vecmax(abs(v(ca3t)-v(ca4b))*window)
let pairmax[49] = vecmax(abs(v(ca3t)-v(genp))*window)
let pairmax[50] = vecmax(abs(v(ca3t)-v(xbooster.charge_a))*window)
let pairmax[51] = vecmax(abs(v(ca3t)-v(xbooster.gate_a))*window)
let pairmax[52] = vecmax(abs(v(ca3t)-v(xbooster.series_a))*window)
let pairmax[53] = vecmax(abs(v(ca4b)-v(genn))*window)
let pairmax[54] = vecmax(abs(v(ca4b)-v(genp))*window)
let pairmax[55] = vecmax(abs(v(ca4b)-v(xbooster.series_a))*window)
let pairmax[56] = vecmax(abs(v(ca4t)-v(vstore))*window)
let pairmax[57] = vecmax(abs(v(ca4t)-v(xbooster.mid_a))*window)
let pairmax[58] = vecmax(abs(v(ca4t)-v(xbooster.out_a))*window)
let pairmax[59] = vecmax(abs(v(ca4t)-v(xbooster.upper_a))*window)
let pairmax[60] = vecmax(abs(v(ca4t)-v(xbooster.xdiodea.sense))*window)
let pairmax[61] = vecmax(abs(v(cb1t)-v(cb2b))*window)
let pairmax[62] = vecmax(abs(v(cb1t)-v(genn))*window)
let pairmax[63] = vecmax(abs(v(cb1t)-v(xbooster.gate_b))*window)
let pairmax[64] = vecmax(abs(v(cb1t)-v(xbooster.series_a))*window)
let pairmax[65] = vecmax(abs(v(cb1t)-v(xbooster.series_b))*window)
let pairmax[66] = vecmax(abs(v(cb1t)-v(xbooster.xcompb.sense))*window)
let pairmax[67] = vecmax(abs(v(cb2b)-v(genn))*window)
let pairmax[68] = vecmax(abs(v(cb2b)-v(genp))*window)
let pairmax[69] = vecmax(abs(v(cb2b)-v(xbooster.out_b))*window)
let pairmax[70] = vecmax(abs(v(cb2b)-v(xbooster.series_b))*window)
let pairmax[71] = vecmax(abs(v(cb2b)-v(xbooster.xdiodeb.sense))*window)
let pairmax[72] = vecmax(abs(v(cb2t)-v(cb3b))*window)
let pairmax[73] = vecmax(abs(v(cb2t)-v(cb4t))*window)
let pairmax[74] = vecmax(abs(v(cb2t)-v(genn))*window)
let pairmax[75] = vecmax(abs(v(cb2t)-v(xbooster.gate_b))*window)
let pairmax[76] = vecmax(abs(v(cb2t)-v(xbooster.lower_b))*window)
let pairmax[77] = vecmax(abs(v(cb2t)-v(xbooster.mid_b))*window)
let pairmax[78] = vecmax(abs(v(cb2t)-v(xbooster.series_b))*window)
let pairmax[79] = vecmax(abs(v(cb2t)-v(xbooster.upper_b))*window)
let pairmax[80] = vecmax(abs(v(cb3b)-v(genn))*window)
let pairmax[81] = vecmax(abs(v(cb3b)-v(genp))*window)
let pairmax[82] = vecmax(abs(v(cb3b)-v(xbooster.series_b))*window)
let pairmax[83] = vecmax(abs(v(cb3t)-v(cb4b))*window)
let pairmax[84] = vecmax(abs(v(cb3t)-v(genn))*window)
let pairmax[85] = vecmax(abs(v(cb3t)-v(xbooster.charge_b))*window)
let pairmax[86] = vecmax(abs(v(cb3t)-v(xbooster.gate_b))*window)
let pairmax[87] = vecmax(abs(v(cb3t)-v(xbooster.series_b))*window)
let pairmax[88] = vecmax(abs(v(cb4b)-v(genn))*window)
let pairmax[89] = vecmax(abs(v(cb4b)-v(genp))*window)
let pairmax[90] = vecmax(abs(v(cb4b)-v(xbooster.series_b))*window)
let pairmax[91] = vecmax(abs(v(cb4t)-v(vstore))*window)
let pairmax[92] = vecmax(abs(v(cb4t)-v(xbooster.mid_b))*window)
let pairmax[93] = vecmax(abs(v(cb4t)-v(xbooster.out_b))*window)
let pairmax[94] = vecmax(abs(v(cb4t)-v(xbooster.upper_b))*window)
let pairmax[95] = vecmax(abs(v(cb4t)-v(xbooster.xdiodeb.sense))*window)
let pairmax[96] = vecmax(abs(v(genn)-v(genp))*window)
let pairmax[97] = vecmax(abs(v(genn)-v(xbooster.charge_a))*window)
let pairmax[98] = vecmax(abs(v(genn)-v(xbooster.charge_b))*window)
let pairmax[99] = vecmax(abs(v(genn)-v(xbooster.gate_b))*window)
let pairmax[100] = vecmax(abs(v(genn)-v(xbooster.lower_a))*window)
let pairmax[101] = vecmax(abs(v(genn)-v(xbooster.lower_b))*window)
let pairmax[102] = vecmax(abs(v(genn)-v(xbooster.mid_b))*window)
let pairmax[103] = vecmax(abs(v(genn)-v(xbooster.series_a))*window)
let pairmax[104] = vecmax(abs(v(genn)-v(xbooster.series_b))*window)
let pairmax[105] = vecmax(abs(v(genn)-v(xbooster.xcompb.sense))*window)
let pairmax[106] = vecmax(abs(v(genp)-v(xbooster.charge_a))*window)
let pairmax[107] = vecmax(abs(v(genp)-v(xbooster.charge_b))*window)
let pairmax[108] = vecmax(abs(v(genp)-v(xbooster.gate_a))*window)
let pairmax[109] = vecmax(abs(v(genp)-v(xbooster.lower_a))*window)
let pairmax[110] = vecmax(abs(v(genp)-v(xbooster.lower_b))*window)
let pairmax[111] = vecmax(abs(v(genp)-v(xbooster.mid_a))*window)
let pairmax[112] = vecmax(abs(v(genp)-v(xbooster.series_a))*window)
let pairmax[113] = vecmax(abs(v(genp)-v(xbooster.series_b))*window)
let pairmax[114] = vecmax(abs(v(genp)-v(xbooster.xcompa.sense))*window)
let pairmax[115] = vecmax(abs(v(vstore)-v(xbooster.out_a))*window)
let pairmax[116] = vecmax(abs(v(vstore)-v(xbooster.out_b))*window)
let pairmax[117] = vecmax(abs(v(vstore)-v(xbooster.xdiodea.sense))*window)
let pairmax[118] = vecmax(abs(v(vstore)-v(xbooster.xdiodeb.sense))*window)
let pairmax[119] = vecmax(abs(v(xbooster.charge_a)-v(xbooster.gate_a))*window)
let pairmax[120] = vecmax(abs(v(xbooster.charge_a)-v(xbooster.xcompa.sense))*window)
let pairmax[121] = vecmax(abs(v(xbooster.charge_b)-v(xbooster.gate_b))*window)
let pairmax[122] = vecmax(abs(v(xbooster.charge_b)-v(xbooster.xcompb.sense))*window)
let pairmax[123] = vecmax(abs(v(xbooster.gate_a)-v(xbooster.mid_a))*window)
let pairmax[124] = vecmax(abs(v(xbooster.gate_b)-v(xbooster.mid_b))*window)
let pairmax[125] = vecmax(abs(v(xbooster.lower_a)-v(xbooster.upper_a))*window)
let pairmax[126] = vecmax(abs(v(xbooster.lower_b)-v(xbooster.upper_b))*window)
let pairmax[127] = vecmax(abs(v(xbooster.mid_a)-v(xbooster.upper_a))*window)
let pairmax[128] = vecmax(abs(v(xbooster.mid_b)-v(xbooster.upper_b))*window)
let pairmax[129] = vecmax(abs(v(xbooster.out_a)-v(xbooster.xdiodea.sense))*window)
let pairmax[130] = vecmax(abs(v(xbooster.out_b)-v(xbooster.xdiodeb.sense))*window)
let stress_v = vecmax(pairmax)
echo "stress_v = $&stress_v"
echo "points = $&points"
quit
.endc
.end
