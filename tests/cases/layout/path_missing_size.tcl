set foot_path {
    {MFC F C FX latch_foot_inputs_long_w latch_l}
    {MFD FX D VSS latch_foot_inputs_long_w latch_l}
}
