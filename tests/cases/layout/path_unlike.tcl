set foot_path {
    {MFC F C FX latch_foot_inputs_w latch_l}
    {MFD FX D VSS latch_logic_wn latch_l}
}
