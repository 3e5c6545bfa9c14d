set foot_path {
    {MFD F D FX latch_foot_inputs_w latch_l}
    {MFC FX C VSS latch_foot_inputs_w latch_l}
}
