# The detailed router alone runs on two threads. On the same input it took 310 s of CPU on two
# threads and 364 s on one, where global placement took 46 s on two and 21 s on one.
set_thread_count 2
