set crossed {MB2 MA1}
