# Logic rail header drop

## 1 What failed

The header of the switched logic rail is limited to 20 um at minimum length by the PD budget. Loaded with 0.25 mA, the logic's share of the active budget, it dropped 25.0 mV at tt, 33.5 mV at ss_cold and 19.3 mV at ff_hot, against a target of 20 mV.

## 2 Cause

A 20 um sg13_lv_pmos at 0.13 um is about 100 ohm in triode at tt. Splitting it into more fingers helps little: 119 ohm with one finger, 100 ohm with ten and 93 ohm with forty, all at tt. About 80 ohm would be needed, so about 25 um, and that header would leak about 180 nA at ff, 1.32 V, 105 C, which breaks the 0.3 uA PD budget that is already at 0.271 uA.

## 3 Outcome

The header stays at 20 um in ten fingers. The synthesised loop_logic draws 94 uA at tt on the idle pattern, and the drop measured while running random data is 12.7 mV at tt and 14.9 mV at ss_cold, so the logic itself meets 20 mV. The 0.25 mA case stays unmet. It would be reached only if clock buffers were added on the switched rail.
