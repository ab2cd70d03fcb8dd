* Bias references for the benches
* Written by bin/mobcap-sizer write at commit 24ddb6e. The last four lines are
* added by hand for the case decks and the vdta_dc bench: ibm is unused, m and
* k are the first VDTA's finger ratios, and the stimulus and servo clamp are
* the design inputs of spec/memcap.toml that the decks read.
.param ibf=1.75u ibs_low=3u ibs_high=0.5u
.param rep_w=0.5 rep_l=1
.param follow_w=1 follow_l=0.35
.param ibm=1.75u
.param scale_m=3 scale_k=0.0833333
.param stim_i=200u stim_f=10meg stim_c1=5p stim_c2=5p
.param servo_clamp_ua=50
