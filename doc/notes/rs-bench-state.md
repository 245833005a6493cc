# The R_S bench read a 6% ratio drift from a failed operating point

After the PTAT share was added, the rs bench read a code ratio drift of 6.5% at tt and 10.7% at slow. Its log showed that gmin stepping, source stepping and the transient operating point had all failed at -40 C, and the bench had printed figures from that failed solution.

Cause: the bench held the trigger's RUN and RUNB ports both low. The PTAT start-up then pulled the mirror gate down while its stop switch held it up, so the circuit had no consistent DC state.

Fix: the bench now holds the stopped state properly (RUN low, RUNB high), which also keeps the comparator in the charging phase. It reports the step of V(S) from code 0 rather than V(S) itself, because the stopped PTAT output still leaks into N1's source at 125 C. The failed-operating-point warning is not yet turned into a bench failure, which a later bench change must add.
