* half step against a code step, both as the fold current difference
* Run after the deck's sweep of the code with the half step off, whose fold current difference
* i(vfn) - i(vfp) is fold_off in plot dc1, and then the same sweep with it on. A code moves units
* from fn to fp and the half unit adds to fn, so a true half step reads +0.5.
let fold_step = (dc1.fold_off[0] - dc1.fold_off[63])/63
let fold_half = mean(i(vfn) - i(vfp) - dc1.fold_off)
let dac_half_ratio = fold_half/fold_step
print dac_half_ratio
