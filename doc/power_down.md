# Power-down

A duty-cycled receiver turns the LNTA off between packets and needs it back within a few
microseconds. The macro's pd pin is high in power-down. seiga_ctrl clears en and sel as pd rises
and sets en one 32 MHz clock (31.25 ns) after pd falls, so every branch line is already parked by
gain_switches while pd is high. The chip's reference powers down with the macro, so Iref is zero
in power-down and the macro holds its iref pin at vss.

bias_mirror, cmfb_ota and lnta_couple each take pd or the precharge line pre, and bias_mirror and
cmfb_ota make their own inverted pd from minimum lv devices. The precharge timer sits in cmfb_ota
and drives pre to the other two blocks.

## What is cut and parked

| Block | Node or path | In power-down |
| --- | --- | --- |
| bias_mirror | iref pin | held at vss |
| | pMOS mirror gate (vpm) | pulled to vdd, so every mirror leg is off |
| | vbn diode (vbnd), hence vbn | pulled to vss, so the nCS gates and the vbp sinks are off |
| | vcn, vbt | pulled to vss |
| | vcp | pulled to vdd |
| | vcm | cut from XRCM and held at vdd |
| | margin divider (XRCP, XRCD, XRCN) | cut by XMCS in series with XRCD |
| cmfb_ota | load half XRLN and reference string XRR1 | cut at vss |
| | level shift and hold leak | no current, since vsense rises to vdd |
| | vbp | pulled to vdd, so the replica diode and every pCS are off |
| | OTA | off with vbt |
| | trim hold | held, since every en is low |
| lnta_couple | gate precharge switches | closed, so the gates sit at the rails with vbn and vbp |
| gain_switches | branch lines | parked by the low enables (vcnk at vss, vcpk at vdd) |

The load and the reference string are cut at the same rail, so vsense, the level shift, vref and
both ends of the lag capacitor XCZ all rise to vdd. XCZ then keeps its balance charge of about 0 V,
and the hold leak returns it there over its 80 us time constant. A power-down much longer than that
loses the OTA's trim, as a long code 0 does (Common-mode feedback note, Trim hold).

XMCS sits at the nc end of XRCD, where an nMOS has the most gate drive. It drops 1.7 mV at typ and
2.3 mV at slow_hot (operating point of the macro at code 8, revision 8c52dba), which takes about
0.3 mV off each cascode Vds. By hand estimate the switch at the vss end of XRLN lifts vsense at
code 0 by about 1 mV, which the held OTA input sees, and the one under XRR1 lowers vref by 0.15 mV.
The ac bench at typ gives a stack margin of 101.03 mV against 101.3 mV before (revision ee3089d,
extracted core).

## Wake-up

The wake-up has to bring the pCS gates back from vdd and the nCS gates back from vss. Behind the
50 kohm gate-bias resistors that is a 0.87 us time constant at typ and 1.47 us at slow_hot, too
slow for five time constants inside 5 us. The sequence is:

1. pd falls. Iref returns, and the mirror comes back within about 0.3 us. vcm is still at vdd, so
   the cascodes of the vbn diode and the vcp leg conduct at once.
2. en rises 31.25 ns later, and gain_switches lifts the branch lines as at any enable.
3. While pre is high, switches across the four gate-bias resistors and around XRVBN tie the gates
   to the bias lines, so the vbn diode charges the nCS gates directly. A replica pair in
   cmfb_ota and a sink pair in bias_mirror, each eight fingers of the original pair's size, join
   vbp, which then pulls the pCS gates and their coupling capacitors (about 36 pF) down from vdd
   in about 0.4 us at typ. The trim hold stays closed, so the OTA keeps its code-8 output and the
   common-mode swing of the wake never reaches the lag capacitor.
4. pre falls, the switches open, the extra replicas and sinks let go, and the OTA tracks again.
   The loop trims what is left.

pre comes from a 1 pF MIM capacitor that a pMOS fills as pd rises and a 1.4 Mohm rhigh resistor
drains into a local copy of pd, with four inverters behind it for a sharp edge. Out of power-down
the timer node sits at vss on a driven path, which the operating point needs (design failure notes).
A short power-down still gets the full precharge, since the capacitor fills at once. pre falls 1.28
us after pd at typ, 1.46 us at slow_hot, 1.99 us at slow_cold and 1.01 us at fast_cold (pd bench,
revision ee3089d). The spread follows rhigh, which is at its highest at slow_cold (wcs and -40 C).

The precharge level is close but not exact. The held OTA output is shared by nine replica fingers
during the precharge instead of one, so vbp ends 1.4 mV below its settled value and the common mode
starts +111 mV off when the loop closes (pd bench, typ, revision ee3089d). The loop takes it within
75 mV in about 0.25 us. As the outputs leave vdd the nMOS half comes up first, so the common mode
crosses VDD/2 and sits near ground for about 0.2 us before vbp arrives.

## pd bench

benches/pd.sp runs the whole macro as the release bench does (same source, load and kit buffers
with 50 fF routes), with pd and the four en pins driven from PWL sources through sg13g2_buf_2 cells
and no co-simulation. It starts settled at code 8 from the operating point. pd rises at 1 us with
en falling, pd falls at 8 us, en rises 31.25 ns later, and the run ends at 16 us with a 5 ns step
limit. Iref is a B source scaled by a second buffer from the same pd drive. The mixer switch gates
have their own source, so their gate leakage stays out of the supply.

| Figure | Definition |
| --- | --- |
| idd_pd_ua | mean supply current of the macro's vdd pin, Iref included, from 5 us after pd rises until 50 ns before it falls |
| wake_us | time from pd falling at the pin until the supply stays within 5 % of its mean over the last 0.5 us before pd rose, and the output common mode within 75 mV of VDD/2, whichever is later |
| cm_peak_mv | farthest common-mode excursion after it first comes within 75 mV of VDD/2 on the wake |

Figures from `signoff sim signoff/seiga.toml pd --corner CORNER --samples 0 -j 1` on revision
ee3089d, with the core extracted and every other block schematic:

| Corner | idd_pd_ua | wake_us | cm_peak_mv | pre falls after pd | Common mode as pre falls |
| --- | --- | --- | --- | --- | --- |
| typ | 0.126 | 1.51 | -599 | 1.28 us | +111 mV |
| slow_hot | 0.220 | 1.46 | -539 | 1.46 us | +42 mV |
| slow_cold | 0.097 | 1.99 | -539 | 1.99 us | -4 mV |
| fast_cold | 0.103 | 1.20 | -659 | 1.01 us | +179 mV |

In power-down the branch lines sit at the rails (vcn3 at 0 V and vcp3 at vdd at every corner).

Over 30 mismatch samples at typ (`--samples 30`, same revision) the wake spans 1.26 to 2.86 us and
idd_pd_ua 0.126 to 0.127. The precharge replicas dilute the OTA's trim by nine, so the precharge
ends off by the trim's share of the mismatch. The worst sample ends it with vbp 4.6 mV above its
settled value and the common mode 269 mV low, and the loop then needs 1.5 us. No row holds the
wake under mismatch.

The rows are pd_supply (at most 1 uA at typ) and wake (at most 5 us at every corner).

## Probed nodes

The pd bench reads the macro nets pd, en0 to en3, vbn, vbp, vcn, vcp, gnp, gpp, pre, vcn3, vcp3 and
outp_i, outn_i, and the inner node xcmfb.vinp, which must be labelled on metal when cmfb_ota is
drawn. No deck reads a device parameter of bias_mirror, cmfb_ota or lnta_couple.
