write deck of the build check
.include ../build/flow/routed.cdl
.end
