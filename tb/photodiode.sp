.subckt photodiode PD VSS cpd=20f iphoto=1n bias=0.66

* The kit's dantenna card leaks about 71 pA at 27 C and 0.29 nA at 85 C per instance,
* whatever its size, from its soft-breakdown fit. That is four decades above the
* specified dark current and its shot noise would dominate .noise, so the n+/p-substrate
* junction is written here as its charge from the same card (darea and dperim).
.param area_cap = 0.9371e-3
.param area_vj = 0.696
.param area_m = 0.3036
.param perimeter_cap = 1.821e-11
.param perimeter_vj = 0.598
.param perimeter_m = 0.01923
.param saturation = 2.315e-7

* square junction sized for cpd at bias
* PD sits at the input device's Vgs, 0.56 to 0.74 V over the corners and 0.66 V at tt, so a
* bench that knows the node's level passes it as bias.
.param area_cap_bias = {area_cap*(1+bias/area_vj)**(-area_m)}
.param perimeter_cap_bias = {perimeter_cap*(1+bias/perimeter_vj)**(-perimeter_m)}
.param side = {(-4*perimeter_cap_bias + sqrt(16*perimeter_cap_bias**2 + 4*area_cap_bias*cpd))/(2*area_cap_bias)}
.param area = {side*side}
.param perimeter = {4*side}

* depletion charge, linear below 0.3 V forward
Cjunction PD VSS Q='area*area_cap*area_vj/(1-area_m)*((1+max(v(PD,VSS),-0.3)/area_vj)**(1-area_m)-1)
+ + perimeter*perimeter_cap*perimeter_vj/(1-perimeter_m)*((1+max(v(PD,VSS),-0.3)/perimeter_vj)**(1-perimeter_m)-1)
+ + (area*area_cap*(1-0.3/area_vj)**(-area_m) + perimeter*perimeter_cap*(1-0.3/perimeter_vj)**(-perimeter_m))*min(v(PD,VSS)+0.3,0)'

* junction capacitance at the present level, in farads as volts, for printing
Bcapacitance capacitance VSS V='area*area_cap*(1+max(v(PD,VSS),-0.3)/area_vj)**(-area_m)
+ + perimeter*perimeter_cap*(1+max(v(PD,VSS),-0.3)/perimeter_vj)**(-perimeter_m)'

* forward conduction clamps PD if the amplifier saturates
Bforward PD VSS I='area*saturation*(1-exp(min(-v(PD,VSS)/(1.009*8.617e-5*(temper+273.15)),40)))'

* dark current doubling every 7 K
Bdark PD VSS I='10f*pow(2,(temper-27)/7)'

Iphoto PD VSS dc {iphoto}
.ends photodiode
