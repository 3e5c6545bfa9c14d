set centre_fed {KB {MFA MKP}}
