Mirnull window at codes 714 and 719, polarity 1
* the window bench with both transmitters negated and the decision inverted inside the control
.param code1=714 code2=719 tswitch=5u ratio=0.8743 cp=10p ctxs=0 test=0 test_low=0 mode=0 start_code=492 tstart=1 polarity=1 chop=0
.include $ROOT/benches/harness.inc
vline line_s 0 0

.control
echo code_1 714 > windows.txt
echo expect_1 1 >> windows.txt
echo code_2 719 >> windows.txt
echo expect_2 0 >> windows.txt
echo polarity 1 >> windows.txt
.endc
.include $ROOT/benches/window_measure.inc
.end
