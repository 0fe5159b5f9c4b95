# ragexc: rout at the fs_hot and sf_hot crossings

## What failed
The crossings record read rout 16.1 kohm at fs_hot and 196.6 kohm at sf_hot, both least at the mid - 0.3 V end of the window, against 500 kohm. Both shifters' current sources keep 0.13 V or more there, so this is not the headroom case of the second cut.

## How it was measured
We reran the rout bench at each crossing (`signoff sim crossings/crossings.toml rout`, half_n and half_p extracted, the rest schematic) and then a scratch copy of its deck that saves the drain current of every device with a drain or source on OUT, XN, XP, G_P and DP, and the voltages of their other terminals. The current each device puts into a node, differentiated against V(OUT) over the same 5 mV steps, splits dI(OUT)/dV(OUT) into its terms. The currents into OUT add up to the bench's own current within 5 nA over the window, and the bench's figures came out unchanged (16.114 and 196.56 kohm). The extracted halves have no instance names, so the devices below are named by their nets.

## fs_hot: the P half's far-side assist turns on inside the window
| OUT - mid | -0.30 | -0.25 | -0.20 | -0.10 | 0 | +0.30 V |
|---|---|---|---|---|---|---|
| dI(OUT)/dV(OUT), total | 57.5 | 19.0 | 3.9 | -0.4 | -0.3 | 0.1 uS |
| M12 (P mirror output) | 57.3 | 19.0 | 4.0 | -0.1 | 0.2 | 8.9 uS |
| XP - OUT | -80.3 | -18.5 | 3.4 | 4.1 | 2.8 | -1.0 mV |
| AN (gate of AX_P) | 0.724 | 0.676 | 0.560 | 0.253 | 0.196 | 0.154 V |
| FA_P tail node | 0.864 | 0.889 | 0.918 | 0.983 | 1.057 | 1.289 V |
| fb1 (FA_P's diode load) | 0.835 | 0.835 | 0.835 | 0.842 | 0.848 | 0.843 V |

At the low end AX_P carries 4.96 uA from XP into DP and MB2 only 1.58 uA, against 6.43 uA at the top. The follower is not short of room there (G_P is 0.398 V), so the assist did not take over from a starving follower. Its own pair ran out of headroom: the tail node sits at OUT plus one pfet VSG, 0.864 V, and the diode load fb1 (nfet_01v8 2/1 carrying most of the 20 uA tail) needs 0.835 V at fs_hot. The XP-side input devices are left with 29 mV of VSD, in triode, so the pair's current moves to the OUT side, AN rises to 0.72 V and AX_P turns on. MB2 starves, XP falls 80 mV below OUT and moves 2.75 times as fast as OUT over the last 10 mV. M11 and M12 then see VSDs that part by 1.75 V per volt of OUT. M12 carries 166 uA at this corner's quiescent point, so its output conductance against M11's makes most of the 57 uS, and M11's own current change, times ten, the rest. The other terms on OUT (M14, LS_N, LS_P) stay under 1 uS each.

## sf_hot: LS_P's sink at 0.129 V and 125 C
| OUT - mid | -0.30 | -0.25 | -0.20 | 0 | +0.15 | +0.30 V |
|---|---|---|---|---|---|---|
| dI(OUT)/dV(OUT), total | -4.74 | -0.98 | -0.04 | 0.62 | 1.31 | 3.95 uS |
| LS_P and its sink (into OUT) | -4.68 | -1.60 | -0.80 | -0.34 | -0.30 | -0.28 uS |
| M12 | -0.42 | 0.42 | 0.65 | 1.03 | 1.84 | 5.51 uS |
| M14 | 0.61 | 0.45 | 0.36 | 0.23 | 0.22 | 0.58 uS |
| LS_N and its feed (into OUT) | -0.25 | -0.25 | -0.26 | -0.30 | -0.46 | -1.86 uS |
| G_P (VDS of LS_P's sink) | 0.129 | 0.177 | 0.226 | 0.425 | 0.575 | 0.724 V |

The low end is the known headroom case after all, at a higher threshold than 0.13 V: at 125 C the sink (nfet_01v8 32/4 at 4.7 uA) still has 1.6 uS of output conductance at 0.177 V and 0.8 uS at 0.226 V, and its current reaches OUT one for one through LS_P. At the high end (248 kohm) M12 follows ten times Iop's unit source into XP, whose cascode runs short of VSD as XP nears 1.1 V (0.60 uS at XP), partly offset by LS_N's feed.

## Status
Both causes are in half_p: the far-side assist's input pair at fs_hot, and LS_P's sink and Iop at sf_hot. The replica loops that replace the diode shifters, and the assists' removal, are where they go, and neither half was changed here. The input_ab legs add little at these two points (10 times the pmos leg at XN: 0.15 uS at the low end, 1.26 uS at fs_hot and 0.84 uS at sf_hot at the high end); the note on the turnaround legs gives their fix.
