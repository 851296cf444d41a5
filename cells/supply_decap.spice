* ----------------------------------------------------------------------------
* supply_decap.spice    Damped supply decoupling of the core
* ----------------------------------------------------------------------------

.subckt supply_decap vdd vss

* MIM bank
xcd1 vdd dmid cap_cmim w=100u l=100u    $ 15 pF, two units hold vdd against the 1 nH supply lead
xcd2 vdd dmid cap_cmim w=100u l=100u    $ 15 pF

* Damping
* The series resistor turns the resonance of the bank with the supply lead
* into a loss near 1 GHz, so the supply never rings against the stages.
xrd dmid vss vss rppd w=40u l=0.5u          $ about 5 ohm

.ends supply_decap
