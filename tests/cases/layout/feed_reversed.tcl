set centre_fed {KB {MFB MFA}}
