* glorz board, clock and search logic, shared by the whole-circuit testbenches

.include ../top/glorz.spice

* supplies and the reference current, taken from the analog supply, at their levels from
* the start unless a deck sets power_start = 0 to ramp them up from zero
.param power_start=1 power_ramp=10n
vavdd avdd 0 pwl(0 {vdd*power_start} {power_ramp} {vdd})
vdvdd dvdd 0 pwl(0 {vddd*power_start} {power_ramp} {vddd})
iref avdd iref pwl(0 {62.75u*power_start} {power_ramp} 62.75u)

* board load: 50 ohm to AVDD on each pin, 1 pF of pad and trace, and the transformer's 100 ohm
rload_p avdd outp 50
rload_n avdd outn 50
rload_d outp outn 100
cload_p outp 0 1p
cload_n outn 0 1p

* clock from a 50 ohm source with 60 ps edges
vclock clock_source 0 pulse(0 {vddd} 5n 60p 60p 2.44n 5n)
rclock clock_source clk 50

* search logic built by make from logic/trim_search.sv
.model trim_search_logic d_cosim simulation="$ROOT/build/logic/trim_search.so" delay=50p

