Design notes
============

Failures met while building the converter, each with its cause and the fix that is now in the design or its benches.

Tools and benches
-----------------

vlnggen and SystemVerilog sources
   vlnggen names its library after the first ``.v`` file it is given, so with ``.sv`` sources alone it wrote a hidden file called ``.so``. It also exits 0 when Verilator fails. The make rule links the wrapper as ``build/cosim/sar_cosim.v`` and checks that the library exists, printing the log when it does not.

Model card paths
   An unquoted ``simulation=`` path in the d_cosim model card was lowered to lower case and then read as an expression, which is fatal. The path is quoted in ``bench/sar_logic_io.sp``, which keeps its case.

Reset at time zero
   Verilator sees no reset edge at time zero, so every logic output reads 0 until the first rising clock edge with RST_N low. The converter benches hold RST_N low across the edge at 4 ns.

One logic instance a deck
   A second d_cosim instance of the same library crashed ngspice 45, so every deck holds one.

Reloading a piped ngspice
   ``reset``, ``alterparam`` and ``mc_source`` end an ngspice that is driven through a pipe from Tcl. The trim sessions change the trim code, the input and the noise by ``alter`` on sources instead, which also keeps the sample's mismatch.

Measures evaluated twice
   A deck with ``.meas`` lines and a ``.control`` block that calls ``run`` evaluated every measure twice, and the second pass reported the ``param`` measures as failed. Decks with measures run their analysis from a plain ``.tran`` line.
