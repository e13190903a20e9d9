* kusolar top level

.subckt kusolar vin vbat vout vload ready test ipad vpad vss

* reference and bias
xref vaux vss nbias pbias bias_ok ptat_ref
xvref vaux vss pbias vref vref_gen

* regulator
xamp vin vaux vss vref vfb nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb vss fb_divider
xclamp vout vfb vref nbias vss ov_clamp

* monitor
xladder ltop tap_connect tap_release vss threshold_ladder
xconnect vaux vss tap_connect vref pbias nbias set comparator
xrelease vaux vss vref tap_release pbias nbias reset comparator
xlatch vaux vss set reset bias_ok q qb sr_latch

* supplies and load
xselect vout vbat vaux vss pbias nbias bias_ok supply_select
xswitch vaux vss vout vbat vload q qb bias_ok ready load_switch

* production test
xtest vaux vss test vout vpad nbias ipad ltop test_copy test_copy test_path

.ends kusolar
