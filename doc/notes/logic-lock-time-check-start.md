# Logic bench: the lock-time check counted from after the start's register write

check_running took its lock limit as a time to wait from its own call, while each case set the start time before its CTRL write and its limit from that time. The APB write takes three pclk cycles, so the check allowed lock up to about 30 ns past its limit. With `WINDOW_OPEN_CYCLES` set to 24 in a copy of 32c0f02, search_code_one locked 3.006 us after the reset release and still passed its 3 us check, and the poll of 4 ns could add up to 4 ns more.

The check now waits for the limit less the time already spent since the start, and its last poll ends at the limit exactly. The same copy then fails at 24 and passes at 23 (2.854 us). Every case of the bench passed with the tighter check (logic bench on 32c0f02, model).
