Mirnull test mode at codes 609 and 620
* TEST = 1, no sensor, 10 pF on TXS and SENSE; the null of the 1.5 pF Ctest is at 614.4
.param code1=609 code2=620 tswitch=5u ratio=0 cp=10p ctxs=10p test=1 test_low=0 mode=0 start_code=492 tstart=1 polarity=0 chop=0
.include $ROOT/benches/harness.inc
vline line_s 0 0

.control
echo code_1 609 > windows.txt
echo expect_1 1 >> windows.txt
echo code_2 620 >> windows.txt
echo expect_2 0 >> windows.txt
echo polarity 0 >> windows.txt
.endc
.include $ROOT/benches/window_measure.inc
.end
