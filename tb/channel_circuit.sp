* supplies
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* reference current
* The reference comes from its own rail so that its power is counted apart, through a
* source with 1 G of output resistance and 1 pF of pad and cable.
VREFERENCE reference_supply 0 {vdd}
IREFERENCE reference_supply iref 1u
RREFERENCE reference_supply iref 1g
CREFERENCE iref 0 1p

* photodiode and column line
* The photodiode is sized at PD's level at tt, since no operating point of this bench holds
* the pixel in reset. Its size moves only the amplifier's feedback factor.
XPHOTODIODE pd 0 photodiode cpd=20f iphoto=1n bias=0.66
* The column line is a wire of 1 pF at every corner. A MIM of 1 pF would fall to 0.9 pF at bcs.
CCOLUMN col 0 1p

* channel
XCHANNEL pd col vr vs iref rst sel shr shs vddl vdd 0 channel
