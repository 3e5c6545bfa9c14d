set foot_path {
    {MFC F G1 FX latch_foot_inputs_w latch_l}
    {MFD FX D VSS latch_foot_inputs_w latch_l}
}
