# An abort or a loss of VDD put the rail on both drains

In the first full oxide run both an abort by reset and a loss of VDD during stress gave 2.7 to 2.8 V across input devices outside their own stress. A reset clears rail_on and stress together. The elements left stress within about 1 ns, and both switches then connected d1 and d2 to vrail, which the first stress gate took 2 to 3 ns to discharge. When VDD was lost, the clamp raised safe_h, which isolated the elements about 0.7 ns before the stress gate had turned the header off. In both cases vrail was still near 2.7 V when the unselected drain joined it.

The rail now wins both races. The stress gate turns the header off and the discharge device on straight from the shifter node, through a 20 um pull-up on the header gate and a 20 um discharge device, and vrail falls below 1 V within about 1 ns of rail_on. The gate also senses VDD on its own, with a trip near 1.2 V, about 0.15 V above the clamp, so the rail is already off when the clamp acts. The stress driver holds its output for about 1.3 ns after stress_in falls (four delay cells and an OR gate), which keeps each element on its stressed side until vrail has gone. In the normal sequence rail_on falls two cycles before stress, so the hold changes nothing there.

After these changes the largest pair on an element fell from 2.79 V to about 2.0 V at the typical corner.
