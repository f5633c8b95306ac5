model body: small-signal load from the body to VSS at each body bias
.include @HEADER@
.include @ROOT@/build/coupling@SUFFIX@.spice
.include @ROOT@/build/bigfet@SUFFIX@.spice
.include @ROOT@/build/control@SUFFIX@.spice

* Move VDD with the body, in bias and in signal, so that only the body's load
* to VSS carries current. A small signal takes the place of a ramp's charge,
* which the time steps through the leaves' inner nodes left uncertain by a third.
Vdd vdd 0 dc 0 ac 1
Vbody body 0 dc 0 ac 1
Vgate held 0 0
xcoupling vdd body coupling@SUFFIX@
xbigfet vdd held 0 body bigfet@SUFFIX@
xcontrol @CONTROL@
@HOLD@

.control
let level = 0
while level < @TOP@ + 1e-6
  alter vdd dc = level
  alter vbody dc = level
  ac lin 1 1meg 1meg
  let load = -imag(i(vbody)) / (2 * pi * 1e6)
  echo body_load $&level $&load
  let level = level + @STEP@
end
.endc
.end
