# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Headers

- **Clean-rail leakage of 9.6 uA at fast.** The low-Vt precharge device (48/0.35) leaked 9.8 uA at ff, 85 C. A high-Vt device in series with it blocks the leakage (0.025 uA).
- **Clean-rail wake met either inrush or settling, never both.** A strong main-gate sink gave 14 to 22 mA of inrush at ff, a weak one 43 to 45 ns of settling at ss, because every transistor current source is about 1.9 times stronger at ff than at ss and the NMOS decoupling needed about 130 pC. A high-Vt PMOS decoupling capacitor, which stays depleted below about 0.8 V and so takes about 30% less charge during the wake, with a retuned sink gave 9.1 mA and 37.4 ns.
- **Line precharge too weak.** A standard-Vt 1/1 precharge device brought VLINE to half supply only 52 ns after EN at ff. It was changed to a low-Vt 4.5/1 device.
- **Line main-gate sink too strong.** Sinks of 2 to 4 um at L = 1 gave current spikes of 0.46 to 1.5 mA from the grid when the main switch closed. The sink is now 1/2 and its gate follows VLINE, so the switch closes late and slowly.
- **Wake hidden by the bench.** A plain capacitor on VLINE with no leakage path let the rail float up to VMON while off, so the wake looked instant. The header bench now starts from discharged rails, the case after a long power-down.
- **Header bench printed intermediate figures.** `meas` inside `.control` printed its results as `name = value`, which the sign-off took as figures. The bench now computes on a linearised grid and prints only its figures.

## Tap and sampler

- **First tap far too slow.** Channels of L = 0.5 gave about 580 ps per tap, because a long channel adds load as well as cutting drive. The tap now uses L = 0.21.
- **Tap delay depended on the sampler clock.** With a W = 1 input pair the tap took 129 ps with the sampler clock low and 141 ps with it high, because the input gate capacitance rises while the sampler evaluates. A minimum input pair and a larger tap leave about 3% (145.5 against 149.7 ps at tt).
- **Sampler remembered its last decision.** With the latch nodes on the top device of each NAND stack, their load depended on the held state, and a 5 mV input resolved toward the previous decision. The latch nodes now drive the bottom devices.
- **A static 5 mV input is not resolved at ss (open).** At a common mode of (VDD - 0.2 V)/2 the input pair barely conducts, and the sampler took 1.5 ns at tt and did not resolve within 10 ns at ss. A low-Vt input pair with a wider tail gave 0.46 ns at tt and 3.4 ns at ss, so it was not adopted. In the line the inputs cross at the sampling edge instead of sitting still, and that case resolves in 0.41 ns at ss.
- **Tap bench input left floating.** The source resistors were wired to a wrong node name and the operating point failed with a singular matrix. The bench was corrected.
- **Netlist `.meas` results were not usable in `.control`.** Under ngspice 45 in batch mode the values print but cannot be used by the control script. The benches measure inside `.control`.
- **A measurement hid a node.** A `meas` named like a node (`clk2`) shadowed it. The measurement was renamed.
