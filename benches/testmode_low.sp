Mirnull low test setting at codes 203 and 207
* TEST = 1 with the low setting, no sensor, 10 pF on TXS and SENSE; the null of Ctest's 0.5 pF group is at 204.8
.param code1=203 code2=207 tswitch=5u ratio=0 cp=10p ctxs=10p test=1 test_low=1 mode=0 start_code=492 tstart=1 polarity=0 chop=0
.include $ROOT/benches/harness.inc
vline line_s 0 0

.control
echo code_1 203 > windows.txt
echo expect_1 1 >> windows.txt
echo code_2 207 >> windows.txt
echo expect_2 0 >> windows.txt
echo polarity 0 >> windows.txt
.endc
.include $ROOT/benches/window_measure.inc
.end
