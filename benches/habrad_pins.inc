* ============================================================================
* habrad_pins.inc    Digital pins held without the logic
* ============================================================================
* Trim codes at 32 with CENTRE low, as in reset, the comparator idle, and
* the mux decoded from sel1 and sel0 as the logic does once READY is high.
* Every pin is driven through 1 kohm, the drive of a small standard cell.

VLO lo 0 0
VHI hi 0 {vdd}
RT00 lo TRIM0_0 1k
RT01 lo TRIM0_1 1k
RT02 lo TRIM0_2 1k
RT03 lo TRIM0_3 1k
RT04 lo TRIM0_4 1k
RT05 hi TRIM0_5 1k
RT10 lo TRIM1_0 1k
RT11 lo TRIM1_1 1k
RT12 lo TRIM1_2 1k
RT13 lo TRIM1_3 1k
RT14 lo TRIM1_4 1k
RT15 hi TRIM1_5 1k
RT20 lo TRIM2_0 1k
RT21 lo TRIM2_1 1k
RT22 lo TRIM2_2 1k
RT23 lo TRIM2_3 1k
RT24 lo TRIM2_4 1k
RT25 hi TRIM2_5 1k
RLC0 lo CENTRE0 1k
RLC1 lo CENTRE1 1k
RLC2 lo CENTRE2 1k
RLS  lo STROBE  1k
CDEC DECISION 0 5f

* Mux decode
BMX0 l_mux0 0 V = v(hi) * (v(sel1) < v(hi)/2) * (v(sel0) < v(hi)/2)
BMX1 l_mux1 0 V = v(hi) * (v(sel1) < v(hi)/2) * (v(sel0) > v(hi)/2)
BMX2 l_mux2 0 V = v(hi) * (v(sel1) > v(hi)/2)
RLM0 l_mux0 MUX0 1k
RLM1 l_mux1 MUX1 1k
RLM2 l_mux2 MUX2 1k
