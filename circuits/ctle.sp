.subckt ctle inp inn outp outn boost2 boost1 boost0 nbias vdd vss

* two equal stages share the boost code
xfirst inp inn middlep middlen boost2 boost1 boost0 nbias vdd vss ctle_stage
xsecond middlep middlen outp outn boost2 boost1 boost0 nbias vdd vss ctle_stage

cwiremiddlep middlep vss {cwire}
cwiremiddlen middlen vss {cwire}

.ends ctle
