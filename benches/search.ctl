* Threshold search, with the bank stopped
.control
alterparam search=1
alterparam bank_on=0
reset
tran 100n $&search_end
let run_end = time[length(time)-1]
echo "search $&run_end $&search_end" >> reached.txt

* Stop a short search here, because the runner runs the deck again whole
if run_end < search_end*(1 - 1e-6)
  quit
end

let rail = v(vmon)
let good = v(xdut.good)
wrdata search.txt rail good
rusage time

* Back to the deck's own rail, with the bank switching
alterparam search=0
alterparam bank_on=1
reset
.endc
