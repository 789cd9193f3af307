* ring impulse sensitivity: charge kicks on one copy, a quiet copy beside it
.include header.spice
.include cells.spice

vsupply vdda 0 {vdd}

* quiet copy
xbiasquiet vdda 0 0 ibiasquiet vmidquiet vloquiet vhiquiet bias
vctrlquiet ctrlquietsource 0 @VCTRL@
rctrlquiet ctrlquietsource vctrlquiet 1k
xquiet vdda 0 vctrlquiet ibiasquiet @CODE_PINS@ vcoquiet ring
cloadquiet vcoquiet 0 60f

* kicked copy
xbiaskicked vdda 0 0 ibiaskicked vmidkicked vlokicked vhikicked bias
vctrlkicked ctrlkickedsource 0 @VCTRL@
rctrlkicked ctrlkickedsource vctrlkicked 1k
xkicked vdda 0 vctrlkicked ibiaskicked @CODE_PINS@ vcokicked ring
cloadkicked vcokicked 0 60f

* charge kicks into the first stage output
ikick 0 xkicked.phase1 pwl(@KICKS@)

.ic v(xquiet.phase1)=0 v(xkicked.phase1)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata isf.txt v(xquiet.phase1) v(xquiet.phase2) v(xquiet.phase3) v(vcoquiet) v(xkicked.phase1) v(xkicked.phase2) v(xkicked.phase3) v(vcokicked)
.endc
.end
