* Routes from the array's shared bias to the channel's edge: estimates of
* about 500 um each at 0.1 fF/um, until the array is drawn.
.subckt bias_routes csa shaper lower upper vss
xroute_csa csa vss cparasitic c=50f
xroute_shaper shaper vss cparasitic c=50f
xroute_lower lower vss cparasitic c=50f
xroute_upper upper vss cparasitic c=50f
.ends bias_routes
