# mssf: the sampled centre does not follow vmid over corners

The pole bench reads the settled vctrl with every XOR at quadrature (the centre) and the bias block's vmid in the same run. The schematic figures are:

| Corner | centre_v | vmid_v | Offset | Phase offset at K_PD |
|---|---|---|---|---|
| tt | 0.466 V | 0.449 V | +17 mV | +42 ps |
| ss | 0.535 V | 0.432 V | +103 mV | +241 ps |
| ff | 0.350 V | 0.464 V | -114 mV | -342 ps |

The centre is set by the charging time constant of C0 and C1, which follows the res_high_po and MIM corners and the driver and S1 resistance. vmid is a fixed fraction of VDD from a resistor string, so it cannot follow. The band search presets vctrl to vmid, and the loop then settles where the sampled characteristic crosses that level, so the offset becomes a static phase offset of every XOR. At ff this exceeds the ±0.31 ns static window at 0.8 GHz, and at ss and ff the centre also lies outside the vlo to vhi window, so the tracker would see vclo or vchi asserted in lock.

This is not fixed in the xorcomb or mssf. It needs a preset level and window that follow the detector's time constant (for example a replica R and C in the bias block) or a per-part trim.
