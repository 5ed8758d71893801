Contact matrix switch resistance and leakage
.include ../spice/contact_matrix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* SA OF EVERY CONTACT, RL OF THE CASE AND DC CLOSED
* The eight contacts share 12 mA, 1.5 mA each, at VDD-0.7 V and at 0.7 V.
xsah src_sah snk_sah e0_sah e1_sah e2_sah e3_sah e4_sah e5_sah e6_sah e7_sah
+ case_sah hi lo lo hi lo hi hi lo lo hi hi lo lo hi hi hi hi hi hi hi hi hi lo lo
+ lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo vdd 0 contact_matrix
isrc_sah 0 src_sah 12m
v0_sah e0_sah 0 {vdd-0.7}
v1_sah e1_sah 0 {vdd-0.7}
v2_sah e2_sah 0 {vdd-0.7}
v3_sah e3_sah 0 {vdd-0.7}
v4_sah e4_sah 0 {vdd-0.7}
v5_sah e5_sah 0 {vdd-0.7}
v6_sah e6_sah 0 {vdd-0.7}
v7_sah e7_sah 0 {vdd-0.7}
icase_sah 0 case_sah 1.5m
isnk_sah snk_sah 0 1.5m
xsal src_sal snk_sal e0_sal e1_sal e2_sal e3_sal e4_sal e5_sal e6_sal e7_sal
+ case_sal hi lo lo hi lo hi hi lo lo hi hi lo lo hi hi hi hi hi hi hi hi hi lo lo
+ lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo vdd 0 contact_matrix
isrc_sal 0 src_sal 12m
v0_sal e0_sal 0 0.7
v1_sal e1_sal 0 0.7
v2_sal e2_sal 0 0.7
v3_sal e3_sal 0 0.7
v4_sal e4_sal 0 0.7
v5_sal e5_sal 0 0.7
v6_sal e6_sal 0 0.7
v7_sal e7_sal 0 0.7
icase_sal 0 case_sal 1.5m
isnk_sal snk_sal 0 1.5m

* SC OF EVERY CONTACT, RH OF THE CASE AND DA CLOSED
xscl src_scl snk_scl e0_scl e1_scl e2_scl e3_scl e4_scl e5_scl e6_scl e7_scl
+ case_scl lo hi hi lo hi lo lo hi hi lo lo hi lo hi hi hi hi hi hi hi hi hi lo lo
+ lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo vdd 0 contact_matrix
isnk_scl snk_scl 0 12m
v0_scl e0_scl 0 0.7
v1_scl e1_scl 0 0.7
v2_scl e2_scl 0 0.7
v3_scl e3_scl 0 0.7
v4_scl e4_scl 0 0.7
v5_scl e5_scl 0 0.7
v6_scl e6_scl 0 0.7
v7_scl e7_scl 0 0.7
icase_scl case_scl 0 1.5m
isrc_scl 0 src_scl 1.5m
xsch src_sch snk_sch e0_sch e1_sch e2_sch e3_sch e4_sch e5_sch e6_sch e7_sch
+ case_sch lo hi hi lo hi lo lo hi hi lo lo hi lo hi hi hi hi hi hi hi hi hi lo lo
+ lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo vdd 0 contact_matrix
isnk_sch snk_sch 0 12m
v0_sch e0_sch 0 {vdd-0.7}
v1_sch e1_sch 0 {vdd-0.7}
v2_sch e2_sch 0 {vdd-0.7}
v3_sch e3_sch 0 {vdd-0.7}
v4_sch e4_sch 0 {vdd-0.7}
v5_sch e5_sch 0 {vdd-0.7}
v6_sch e6_sch 0 {vdd-0.7}
v7_sch e7_sch 0 {vdd-0.7}
icase_sch case_sch 0 1.5m
isrc_sch 0 src_sch 1.5m

* RL OF E1 TO E7 AND THE CASE
* SA is requested, because the main returns wait for the soft dump of the
* loop to open. E0 is set in both STIM and RET and held at 2.5 V, and the
* cell must keep it off its returns whatever the masks.
xrl src_rl snk_rl e0_rl e1_rl e2_rl e3_rl e4_rl e5_rl e6_rl e7_rl case_rl hi lo lo
+ hi lo hi hi lo lo hi hi lo lo hi hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo lo vdd 0 contact_matrix
v0_bothl e0_rl 0 2.5
i_e1_rl 0 e1_rl 1.5m
i_e2_rl 0 e2_rl 1.5m
i_e3_rl 0 e3_rl 1.5m
i_e4_rl 0 e4_rl 1.5m
i_e5_rl 0 e5_rl 1.5m
i_e6_rl 0 e6_rl 1.5m
i_e7_rl 0 e7_rl 1.5m
i_case_rl 0 case_rl 1.5m
isnk_rl snk_rl 0 1.5m

* RH OF E1 TO E7 AND THE CASE, E0 IN STIM AND RET
xrh src_rh snk_rh e0_rh e1_rh e2_rh e3_rh e4_rh e5_rh e6_rh e7_rh case_rh lo hi hi
+ lo hi lo lo hi hi lo lo hi lo hi hi lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo lo vdd 0 contact_matrix
v0_bothh e0_rh 0 2.5
i_e1_rh e1_rh 0 1.5m
i_e2_rh e2_rh 0 1.5m
i_e3_rh e3_rh 0 1.5m
i_e4_rh e4_rh 0 1.5m
i_e5_rh e5_rh 0 1.5m
i_e6_rh e6_rh 0 1.5m
i_e7_rh e7_rh 0 1.5m
i_case_rh case_rh 0 1.5m
isrc_rh 0 src_rh 1.5m

* IDLE, E0 IN STIM AND THE CASE IN RET
* Both loop nodes are parked on their rails, so each open switch of an
* unselected contact holds 2.5 V.
xidle src_idle snk_idle e0_idle e1_idle e2_idle e3_idle e4_idle e5_idle e6_idle
+ e7_idle case_idle lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo lo lo lo lo lo
+ lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo vdd 0 contact_matrix
v_e0_idle e0_idle 0 2.5
v_e1_idle e1_idle 0 2.5
v_e2_idle e2_idle 0 2.5
v_e3_idle e3_idle 0 2.5
v_e4_idle e4_idle 0 2.5
v_e5_idle e5_idle 0 2.5
v_e6_idle e6_idle 0 2.5
v_e7_idle e7_idle 0 2.5
v_case_idle case_idle 0 2.5

.control
set num_threads=1
op

* E0 and the case at their worst voltages
let value = (v(src_sah) - v(e0_sah)) / i(v0_sah)
echo "sa_ohm = $&value"
let value = (v(e0_scl) - v(snk_scl)) / -i(v0_scl)
echo "sc_ohm = $&value"
let value = (v(vdd) - v(case_scl)) / 1.5m
echo "srh_ohm = $&value"
let value = v(case_sah) / 1.5m
echo "srl_ohm = $&value"
let value = v(src_scl) / 1.5m
echo "da_ohm = $&value"
let value = (v(vdd) - v(snk_sah)) / 1.5m
echo "dc_ohm = $&value"

* every switch
foreach contact 0 1 2 3 4 5 6 7
  let value = (v(src_sah) - v(e{$contact}_sah)) / i(v{$contact}_sah)
  echo "matrix_ron_ohm = $&value"
  let value = (v(src_sal) - v(e{$contact}_sal)) / i(v{$contact}_sal)
  echo "matrix_ron_ohm = $&value"
  let value = (v(e{$contact}_scl) - v(snk_scl)) / -i(v{$contact}_scl)
  echo "matrix_ron_ohm = $&value"
  let value = (v(e{$contact}_sch) - v(snk_sch)) / -i(v{$contact}_sch)
  echo "matrix_ron_ohm = $&value"
end
foreach contact e1 e2 e3 e4 e5 e6 e7 case
  let value = v({$contact}_rl) / 1.5m
  echo "matrix_ron_ohm = $&value"
  let value = (v(vdd) - v({$contact}_rh)) / 1.5m
  echo "matrix_ron_ohm = $&value"
end

* return current of a contact in STIM and RET
let value = 1e6 * abs(i(v0_bothl))
echo "stim_return_ua = $&value"
let value = 1e6 * abs(i(v0_bothh))
echo "stim_return_ua = $&value"

* leakage of each unselected contact
foreach contact e1 e2 e3 e4 e5 e6 e7
  let value = 1e9 * abs(i(v_{$contact}_idle))
  echo "unselected_leak_na = $&value"
end
.endc

.end
