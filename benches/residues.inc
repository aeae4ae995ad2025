* Talbit residues, codes and clocks for the numpy figures
.control
run
echo "level_sign = $&level_sign"
let ra = v(rap) - v(ran)
let rb = v(rbp) - v(rbn)
let ck_trk = v(ck_trk)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
set wr_singlescale
set wr_vecnames
wrdata stage.txt ck_trk ra rb code0 code1 code2
* a deck that names its selects before this section gets them written too
if $?select_vectors
  wrdata selects.txt ck_bot $select_vectors
end
* and a deck that names its decisions gets them written with the comparator strobe
if $?decision_vectors
  wrdata decisions.txt ck_cmp $decision_vectors
end
* quit here, or batch mode runs the .tran line a second time after this section
quit
.endc
