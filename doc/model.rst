``model/arlclamp.va`` is a Verilog-A model of the clamp's turn-on, hold and
leakage, for records and system simulations too long for the transistors. It
is written in continuous time, so OpenVAF compiles it as it reads, and ``make
osdi`` builds ``build/model/arlclamp.osdi``. The module is ``arlclamp_model``
with the ports ``vdd`` and ``vss``, and the internal nodes ``body`` and ``gate``
can be probed (``v(nmodel#body)`` in ngspice).

The model has these parts.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Part
     - Equation
     - Parameters
   * - Body node
     - a junction ``cc / (1 + V / vjc)^mjc`` and the extracted overlap ``ccw``
       from VDD to the body, ``cb`` from the body to VSS, discharged by
       ``Rbody`` and Mnd's square law ``knd (Vb - vtnd)^2``, smoothed at
       threshold
     - cc, vjc, mjc, ccw, cb, rbody, knd, vtnd
   * - Controlling stage
     - the gate follows ``ghigh VDD P / (1 + P)`` with a first-order lag
       ``tau``, where the pull on pgate ``P = exp((Vb - vth - kvth (VDD -
       vthsupply)) / vslope)`` is Mn's, whose threshold moves with the supply,
       plus the guard's below
     - ghigh, vth, kvth, vthsupply, vslope, tau
   * - Guard
     - the pull ``exp((VDD - vguard) / vguardslope)``, which fires the stage
       at ``vguard`` whatever the body does, and a standby current of its stack
       of pfets ``iguard exp((VDD - 1.8) / (nguard Ut) + kguard1 dT + kguard2
       dT^2)`` limited by its native sink ``isink exp(ksink1 dT + ksink2
       dT^2)``, the two in series as ``Is Ik / (Is + Ik)``
     - vguard, vguardslope, iguard, nguard, kguard1, kguard2, isink, ksink1,
       ksink2
   * - BigFET channel
     - ``kfet Vov^2 / (Vov + vcrit) tanh(Vds / Vdsat) (1 + lambda Vds)``, with
       ``Vov`` the smoothed overdrive over ``vt0 - gbody Vb`` and ``Vdsat =
       vsat0 + ksat Vov``
     - kfet, vcrit, vt0, gbody, vsat0, ksat, lambda
   * - Straps
     - the channel, its body current and the body-to-source junction sit
       between inner drain and source nodes, ``rdrain`` below VDD and
       ``rsource`` above VSS, while the stage and the body network stay on the
       pins
     - rdrain, rsource
   * - Hold
     - body current ``aimp Vx exp(-bimp / Vx) Id`` into the body, where ``Vx =
       Vds - kimp Vov`` is the drain's excess over saturation, against the
       body-to-source junction (``isj``, ``nj``, series ``rsj``), whose forward
       bias the channel current lowers by ``rsrc Id``
     - aimp, bimp, kimp, isj, nj, rsj, rsrc
   * - Rail
     - the rest of the rail's load to VSS, a junction ``cd`` (``vjd``,
       ``mjd``) and the extracted ``cdw``
     - cd, vjd, mjd, cdw
   * - Reverse and leakage
     - a diode from VSS to VDD with a series resistance for every path that
       conducts with VDD below VSS, and a standby current ``gleak VDD + ileak
       exp((VDD - 1.8) / vleak) exp(kleak1 dT + kleak2 dT^2)``, with dT the
       temperature above 27 C
     - isr, nr, rrev, gleak, ileak, vleak, kleak1, kleak2

The hold comes from the same balance as in the transistors, body current
against the junction and Rbody, so the model lets go when the current falls too
low to keep the body up. On the hold bench's falling rail at tt (``make
records`` on commit dc5b458) the model holds 200 mA at 2.70 V and releases at
2.34 V and 33.6 mA, against 2.57 V, 2.39 V and 25.3 mA for the extracted clamp
with its tub and straps.

The parameters are fitted at each corner by the model bench (``model`` in
``signoff/arlclamp.benches.toml``, the command ``python3 -m model.bench``). It
simulates the leaf schematics at the corner's process, supply and temperature,
through the corner's header:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Deck
     - What is fitted
   * - ``coupling``, ``body``, ``supply``
     - ``cc``, ``vjc`` and ``mjc`` from the charge that a 0 to 3 V ramp on VDD
       pushes into the held body (coupling diodes, the BigFET's drain
       junction and the kit's tub junction over the drawn tub), ``cb`` as the
       mean of the body's small-signal load at 1 MHz from 0 to 0.5 V in 50 mV
       steps, with VDD following the body in bias and in signal, and ``cd``,
       ``vjd`` and ``mjd`` from the rest of the charge that a 0 to 2 V ramp
       draws into every leaf with the body held. The extracted
       capacitors from VDD to the body (less Magic's 0.12 fF/um2 share of the
       tub, which the junction replaces), from VDD to VSS and the gate, and
       from the body to VSS and the gate are taken from the extracted netlist.
       ``rdrain`` and ``rsource`` are the drawn straps (``build/layout/straps.spice``),
       and the reverse diode's two straps and its n-well spreading are added
       to ``rrev``.
   * - ``discharge``
     - ``rbody`` below 0.25 V, then Mnd's square law
   * - ``junction``
     - the body-to-source junction with its series resistance, drain at 2 V
   * - ``stage``, ``stage_step``
     - threshold of the gate against the body at 1.5, 2, 2.5 and 3 V, loaded
       by the BigFET's gate, and its change per volt of supply from a line
       through the four; the slope and high level at 2.5 V, and the delay to
       half the high level after a body step
   * - ``guard``
     - the guard, the stage and the BigFET with the body held, VDD swept from
       0 to 5 V: ``vguard`` and ``vguardslope`` fitted to the gate's share of
       VDD above 1 V
   * - ``guard_leakage``
     - the guard alone with pgate held at VDD from its own source, 1.5 to
       2.6 V at -40, 27 and 85 C, fitted where it draws at least 50 pA
   * - ``bigfet``
     - the channel over drain and gate from 0 to 3.6 V at body voltages from 0 to
       0.8 V, fitted where the drain is at least 1.0 V and the gate 0.9 V. The
       body-current law where the drain is at least 2.0 V with the body at 0.5 V
       or below, and ``rsrc`` from the diagonal (gate at drain) with the body at
       0.7 V or above
   * - ``reverse``
     - the whole set of leaves with current drawn out of VDD, 1 to 400 mA
   * - ``leakage``
     - the leaves but the guard at 1.62, 1.8 and 1.98 V and at -40, 27 and 85 C
   * - ``pulse_model``, ``pulse_extracted``
     - the 13 V, 50 ohm pulse on the fitted model and on the extracted clamp,
       both with the drawn straps (the extracted one split by ``strap.split``)
       and the kit's tub junction

The bench prints ``vdd_peak_error_pct``, the difference of the two peaks in per
cent of the extracted one, which the model_agreement row holds to 10 %. The
fitted ``.model`` line is left in ``arlclamp_fit.spice`` in the bench's run
folder (for example ``build/signoff/arlclamp/spec/model/tt/``). To use the model
in your own deck, load the OSDI file with ``pre_osdi`` in a ``.control`` block,
include that line and place ``Nclamp vdd 0 arlclamp_fit``.

.. include:: model_agreement.rst

The model takes its parameters from the leaf schematics and is compared with
the extracted clamp. A slip in a leaf that the layout does not share therefore
moves the model and not the extracted runs. The planted fault
``tests/faults/rbody_short.patch`` types Rbody's length a decade short in the
discharge leaf, and the model_agreement row fails on it.

The model's guard pulls as soon as VDD passes its level, while the guard's
sense node in the transistors charges from tens of nanoamperes and lags a fast
rise. On the level bench at tt the model passes 1 mA at 3.227 V against
3.208 V for the extracted clamp. Its highest VDD, reached as the rail recharges
at about 10 V/us after the clamp has let go, is 3.235 V against 3.483 V, since
the transistors' sense node lags that recharge (``make records`` on commit
dc5b458).

The model leaves out snapback and breakdown, as the transistors do, the
gate-to-drain coupling of the BigFET, the current that Mn and the guard draw
through Rn, and the body's junction with the deep n-well.
The leakage is fitted to runs with the configuration's gmin of 1e-10 S, as the
leakage row is measured.
