Mirnull window at codes 715 and 717
* as the window bench, one code nearer the balance at 716.2 on each side
.param code1=715 code2=717 tswitch=5u ratio=0.8743 cp=10p ctxs=0 test=0 test_low=0 mode=0 start_code=492 tstart=1 polarity=0 chop=0
.include $ROOT/benches/harness.inc
vline line_s 0 0

.control
echo code_1 715 > windows.txt
echo expect_1 1 >> windows.txt
echo code_2 717 >> windows.txt
echo expect_2 0 >> windows.txt
echo polarity 0 >> windows.txt
.endc
.include $ROOT/benches/window_measure.inc
.end
