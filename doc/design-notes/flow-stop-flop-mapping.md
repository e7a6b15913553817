# Flow: STOP's flop had no cell

The first run of jw_ctrl through the stock flow stopped in synthesis. STOP's second flop takes the
forced stop as an asynchronous load of a variable (the value stop_set while stop_clr or stop_set is
high), which Yosys keeps as an $_ALDFF_ cell. dfflibmap has no rule for it, so the cell stayed
unmapped and the flow's `check -assert` failed. The plain `synth` of `make rtl` keeps generic cells,
so it never saw this.

Writing the flop with both an asynchronous set and clear in the RTL is what the kit's
DFFASRHQNx1 cell does, but yosys-slang rejects a process with two asynchronous loads. We left the RTL
as it is and gave the flow a small techmap of its own (flow/aldff_map.v, read as the latch map,
since jw_ctrl has no latches): the load becomes a set of L and AD and a clear of L and not AD on
$_DFFSR_PPP_, which dfflibmap maps to DFFASRHQNx1 with an inverter on its QN. The two never meet
because they are the same load split by its value. The inverter sits in STOP's path to the pin.
