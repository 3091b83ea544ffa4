# osc-model-bins: device sizes that the SKY130 models reject

## 1 Failure

The vco deck stopped before the first time point with a BSIM4 parameter check error (for example Dsub or Drout negative) in a DAC mirror or a band switch. At tt the rejected device was a 2 uA mirror leg of W = 0.5 um per finger at L = 1 um. At ss and 125 C it was a band switch of W = 4 um, nf = 4 at L = 0.15 um.

## 2 Cause

The kit picks a model bin from the width of one finger and the length. Some combinations land on bins whose parameters turn negative at the corner and temperature, so a size that passes at tt can fail at ss_hot.

## 3 Fix

DAC legs use fingers of W = 1 um at L = 2 um (one finger per 2 uA unit). Band switches use W = 0.5, 0.5, 1, 2, 4 and 8 um with nf = 1, 1, 1, 2, 2 and 4. Every size in donar_osc was then run at tt, ss 125 C and ff -40 C without a parameter error.

## 4 Run

Scratch sweep decks of donar_osc at tt and at ss, 1.71 V, 125 C (schematic).
