set crossed {MB2}
