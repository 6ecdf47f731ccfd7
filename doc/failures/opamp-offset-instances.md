# Opamp: offset from one geometry draw per instance

## 1 Design

The input pair is sized by area from the kit's Vt mismatch (3.9 mV um for sg13_lv_nmos): 200 um by 0.5 um a side gives 0.55 mV of pair sigma against the 0.7 mV allowed for opamp 1.

## 2 Failure

With each side drawn as one instance of 20 fingers, `benches/offset.sp` at tt with 30 samples gave an input-referred sigma of 1.48 mV, about 0.73 mV at the opamp. The row was met (4.53 mV against 6 mV), but the opamp missed its 0.7 mV budget.

## 3 Cause

The kit adds a W error of 4 nm and an L error of 2 nm once per instance, whatever its area or finger count. At L = 0.5 um the L error alone moves the current of one side by 0.4%, which is 0.28 mV of offset at gm/ID 20 and comparable to the Vt term.

## 4 Fix

Each side of the pair is four instances of 50 um (the units of the common-centroid layout), which halves that term, and each fixed load is two instances. The same bench then gave the figures below.

| input pair | sigma (mV) | mean (mV) | mean + 3 sigma (mV) |
|---|---|---|---|
| one instance a side | 1.48 | not recorded | 4.53 |
| four instances a side | 0.995 | -0.48 | 3.47 |
